bridge: predrv and hbridge switching the receiver at 400 kHz

* supplies
Vdda vdda 0 {vdd}
Vbat_drive vbat_drive 0 {vbat}
Vbat_bridge vbat_bridge 0 {vbat}
Vpgnd_bridge pgnd_bridge 0 0
Vdda_idle vdda_idle 0 {vdd}
Vbat_idle vbat_idle 0 {vbat}
Vbat_idle_bridge vbat_idle_bridge 0 {vbat}
Vbat_static vbat_static 0 {vbat}
Vmid mid 0 {vbat/2}

* stimulus
Vin in_source 0 pulse(0 {vdd} 100n 1n 1n 1.249u 2.5u)
Rin in_source in 100
Vrun run_source 0 {vdd}
Rrun run_source run 100

* loaded channel
Xdrive vdda vbat_drive 0 0 in run pg ng predrv
Xbridge vbat_bridge pgnd_bridge pg ng out hbridge
Cpad out 0 20p
Rload out load_mid 32
Lload load_mid mid 100u

* unloaded channel for supply current
Xdrive_idle vdda_idle vbat_idle 0 0 in run pg_idle ng_idle predrv
Xbridge_idle vbat_idle_bridge 0 pg_idle ng_idle out_idle hbridge
Cpad_idle out_idle 0 20p

* on resistance at 50 mA
Vgate_low gate_low 0 0
Vgate_high gate_high 0 {vbat}
Xron_p vbat_static 0 gate_low gate_low out_p hbridge
Iron_p out_p 0 50m
Xron_n vbat_static 0 gate_high gate_high out_n hbridge
Iron_n vbat_static out_n 50m

* threshold replicas at 100 nA W/L
Xvtn vtn vtn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.2 ps=21.2
Ivtn vbat_static vtn 2u
Xvtp vtp vtp vbat_static vbat_static sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.2 ps=21.2
Ivtp vtp 0 2u

* threshold and shoot-through probes
Bng_over ng_over 0 v=v(ng)-v(vtn)
Bpg_over pg_over 0 v=v(pg)-v(vtp)
* shoot-through counts only while both gates are past threshold, because the off device's
* output capacitance also carries charge from vbat to pgnd on every edge
Bthrough through 0 v=u(v(ng)-v(vtn))*u(v(vtp)-v(pg))*min(max(-i(Vbat_bridge),0),max(i(Vpgnd_bridge),0))
Bboth_on both_on 0 v=u(v(ng)-v(vtn))*u(v(vtp)-v(pg))

* A 0.5 ns step ceiling: against 0.2 ns the dead times moved by at most 0.02 ns, the gate edges by
* 0.02 ns and the supply currents by 0.5 % at tt 3.6 V, ss 2.7 V and ff 5.0 V, with 26,000 points in
* place of 63,600; the edges themselves take steps far below the ceiling.
.tran 0.1n 12.6u 0 0.5n
.save v(in) v(pg) v(ng) v(out) v(ng_over) v(pg_over) v(through) v(both_on) v(vtn) v(vtp) v(out_p) v(out_n) i(Vbat_drive) i(Vdda) i(Vbat_idle) i(Vdda_idle) i(Vbat_idle_bridge) i(Vbat_bridge) i(Vpgnd_bridge)

* last carrier period, 10.1 to 12.6 us
.meas tran t_ng_off when v(ng_over)=0 fall=1 td=10u
.meas tran t_pg_on when v(pg_over)=0 fall=1 td=10u
.meas tran t_pg_off when v(pg_over)=0 rise=1 td=11u
.meas tran t_ng_on when v(ng_over)=0 rise=1 td=11u
.meas tran dead_rise_ns param='(t_pg_on-t_ng_off)*1e9'
.meas tran dead_fall_ns param='(t_ng_on-t_pg_off)*1e9'
.meas tran through_c integ v(through) from=10.1u to=12.6u
.meas tran overlap_pc param='through_c*1e12'
.meas tran both_on_s integ v(both_on) from=10.1u to=12.6u
.meas tran overlap_ns param='both_on_s*1e9'
.meas tran pg_fall_s trig v(pg) val={0.9*vbat} fall=1 td=10u targ v(pg) val={0.1*vbat} fall=1 td=10u
.meas tran pg_rise_s trig v(pg) val={0.1*vbat} rise=1 td=11u targ v(pg) val={0.9*vbat} rise=1 td=11u
.meas tran ng_fall_s trig v(ng) val={0.9*vbat} fall=1 td=10u targ v(ng) val={0.1*vbat} fall=1 td=10u
.meas tran ng_rise_s trig v(ng) val={0.1*vbat} rise=1 td=11u targ v(ng) val={0.9*vbat} rise=1 td=11u
.meas tran gate_rise_ns param='max(pg_rise_s,ng_rise_s)*1e9'
.meas tran gate_fall_ns param='max(pg_fall_s,ng_fall_s)*1e9'
.meas tran ron_p find par('({vbat}-v(out_p))/50m') at=10u
.meas tran ron_n find par('v(out_n)/50m') at=10u
.meas tran ron_ohm param='ron_p+ron_n'
.meas tran ivbat_ua avg par('-i(Vbat_idle)*1e6') from=10.1u to=12.6u
.meas tran ivdda_ua avg par('-i(Vdda_idle)*1e6') from=10.1u to=12.6u
.meas tran ibridge_ua avg par('-i(Vbat_idle_bridge)*1e6') from=10.1u to=12.6u
.end
