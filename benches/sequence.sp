* supply sequencing bench: VBAT ramps while VDDA stays off for 50 us
.param vbat=5.0 amp=0 tone=4k vcm_in=0.9
.include ../spice/torrent_bridge.spice
xdut inp inn clk en vref outp outn vbat vdda agnd pgnd torrent_bridge

* supplies
Vbat_src vbat_cell 0 pwl(0 0 20u {vbat})
Rbat vbat_cell vbat 0.1
Cbat vbat 0 1u
Vdda_src vdda_cell 0 pwl(0 0 50u 0 55u {vdd})
Rdda vdda_cell vdda 0.5
Cdda vdda 0 100n
Vagnd agnd 0 0
Vpgnd pgnd 0 0

* reference, clock and enable follow VDDA, en stays low
Vref_src vref_src 0 pwl(0 0 50u 0 55u 0.9)
Rref_src vref_src vref 100
Vclk clk_src 0 pulse(0 {vdd} 55u 1n 1n 0.624u 1.25u)
Rclk clk_src clk 100
Ven en 0 0
Vinp inp_src 0 pwl(0 0 50u 0 55u {vcm_in})
Rinp inp_src inp 1k
Vinn inn_src 0 pwl(0 0 50u 0 55u {vcm_in})
Rinn inn_src inn 1k

* receiver
Vsense outp load_a 0
Rload load_a load_b 32
Lload load_b outn 100u

.save v(outp) v(outn) i(vsense)
.control
tran 10n 70u 0 50n
let iabs = abs(i(vsense))
meas tran i_max max iabs from=0 to=70u
meas tran outp_max max v(outp) from=0 to=70u
meas tran outn_max max v(outn) from=0 to=70u
let imax_ma = i_max*1000
let vout_max = max(outp_max, outn_max)
print imax_ma vout_max
.endc
