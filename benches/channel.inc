* channel fixture: supplies, clock, enable, reference, input source and receiver
.include ../spice/torrent_bridge.spice
xdut inp inn clk en vref outp outn vbat vdda agnd pgnd torrent_bridge

* supplies
* With t_up > 0 the channel powers up from zero: VBAT rises from 0.1 to 0.4 t_up, then VDDA and the
* reference from 0.5 to 0.8 t_up, and the clock starts once VDDA is up. With t_up = 0 every source is
* up from t = 0.
.param up_from={t_up > 0 ? 0 : 1}
Vbat_src vbat_cell 0 pwl(0 {up_from*vbat} {0.1*t_up+1n} {up_from*vbat} {0.4*t_up+2n} {vbat})
Rbat vbat_cell vbat 0.1
Cbat vbat bat_esr 4.7u
Rbat_esr bat_esr 0 0.01
Vdda_src vdda_cell 0 pwl(0 {up_from*vdd} {0.5*t_up+1n} {up_from*vdd} {0.8*t_up+2n} {vdd})
Rdda vdda_cell vdda 0.5
Cdda vdda dda_esr 1u
Rdda_esr dda_esr 0 0.02
Vagnd agnd 0 0
Vpgnd pgnd 0 0

* reference, clock and enable
* The clock is gated off for 20 us from t_stop; benches that keep it running leave t_stop past their end.
Vref_src vref_src 0 pwl(0 {up_from*0.9} {0.5*t_up+1n} {up_from*0.9} {0.8*t_up+2n} 0.9)
Rref_src vref_src vref 100
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 0.624u 1.25u)
Vclk_gate clk_gate 0 pwl(0 1 {t_stop} 1 {t_stop+1n} 0 {t_stop+20u} 0 {t_stop+20u+1n} 1)
Vclk_up clk_up 0 pwl(0 {up_from} {0.8*t_up+2n} {up_from} {0.8*t_up+3n} 1)
Bclk clk_drive 0 v=v(clk_src)*v(clk_gate)*v(clk_up)
Rclk clk_drive clk 100
Ven en_src 0 pulse(0 {vdd} {t_en} 2n 2n 1 2)
Ren en_src en 1k

* input from 1 kohm sources
* The tone starts at t_tone, just after hand-over (24 us after t = 0 at tt), as audio follows enable
* in use, and each tone record begins 25 us after it. With a full-scale tone present during mute,
* ctrl waits for a zero crossing to hand over, up to 125 us more of simulation for every run. The
* tone starts at phase (degrees, 0 = from zero); ngspice holds a sine at its starting value before
* its delay, so a pulse in series takes that value away until t_tone and steps in 1 ns.
.param phase_rad={phase*3.14159265/180}
Vinp inp_tone 0 sin({vcm_in} {amp/2} {tone} {t_tone} 0 {phase})
Vinp_start inp_src inp_tone pulse({-amp/2*sin(phase_rad)} 0 {t_tone} 1n 1n 1 2)
Rinp inp_src inp 1k
Vinn inn_tone 0 sin({vcm_in} {amp/2} {tone} {t_tone} 0 {phase+180})
Vinn_start inn_src inn_tone pulse({amp/2*sin(phase_rad)} 0 {t_tone} 1n 1n 1 2)
Rinn inn_src inn 1k

* receiver
Vsense outp load_a 0
Rload load_a load_b 32
Lload load_b outn 100u

.save v(outp) v(outn) i(vsense) v(vbat) i(vbat_src) v(vdda) i(vdda_src) v(inp) v(inn) v(en)
.save v(xdut.tri_clk) v(xdut.hold) v(xdut.tri) v(xdut.vop) v(xdut.von) v(xdut.vip) v(xdut.vin)
