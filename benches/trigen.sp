Triangle generator at the corner, then a stopped clock

.param tstop=80.5u
.param hold=1

* supplies and reference
vdd vdda 0 {vdd}
vdc vddc 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 0.9
rrf vrs vref 10k

xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* 400 kHz clock through 100 ohm, held from tstop (high for hold=1, low for hold=0); tstop
* falls on a vertex of tri, so each held ramp starts from the far end of the triangle
vck ck0 0 pulse(0 {vdd} 0.5u 1n 1n 1.249u 2.5u)
bck ck1 0 v = time < tstop ? v(ck0) : hold*v(vdda)
rck ck1 tri_clk 100

xtri vdda 0 tri_clk itri vref tri clk_ok tri_cm trigen

* two comparators on tri, clk_ok into a logic input
xcmpp vddc 0 vref tri cmp_p icmp_p cmp
xcmpn vddc 0 vref tri cmp_n icmp_n cmp
xlin okb clk_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xlip okb clk_ok vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

.ic v(tri)=0.83 v(xtri.lp)=0.9

.control
save v(tri) v(clk_ok) v(tri_clk) i(vdd) v(vdda)
tran 2n 90u 0 5n

* settled window of eight periods, starting on a rising edge of tri_clk
let t0 = 60.5u
let t1 = 80.5u
meas tran tmax max v(tri) from=$&t0 to=$&t1
meas tran tmin min v(tri) from=$&t0 to=$&t1
meas tran tavg avg v(tri) from=$&t0 to=$&t1
meas tran iavg avg i(vdd) from=$&t0 to=$&t1
let vtp_v = tmax - tmin
let tri_mean_v = tavg
let lo = tmin + 0.25*vtp_v
let hi = tmax - 0.25*vtp_v
meas tran tu1 when v(tri)=lo rise=1 from=$&t0
meas tran tu2 when v(tri)=hi rise=1 from=$&t0
meas tran td1 when v(tri)=hi fall=1 from=$&t0
meas tran td2 when v(tri)=lo fall=1 from=$&t0
let slope_up_vus = (hi-lo)/(tu2-tu1)*1e-6
let slope_down_vus = (hi-lo)/(td2-td1)*1e-6
let slope_mismatch_pct = 200*abs(slope_up_vus-slope_down_vus)/(slope_up_vus+slope_down_vus)
let idd_ua = -iavg*1e6

* clock stopped high at the foot of a rising ramp, so the source runs tri up past 1.4 V
let half = v(vdda)[0]/2
meas tran tok when v(clk_ok)=half fall=last
let clk_ok_fall_us = (tok - 80.5u)*1e6
meas tran okmin min v(clk_ok) from=5u to=80.4u
let clk_ok_min_v = okmin

* Slope within 0.4 to 1.4 V: the source from 0.8 to 1.0 V against 1.2 to 1.4 V, where it has the
* least headroom, and the sink from 1.0 to 0.8 V against 0.6 to 0.4 V. Each held ramp starts at a
* vertex of the triangle, which lies below 0.8 V or above 1.0 V at every corner.
meas tran ru1 when v(tri)=0.8 rise=1 from=80.5u
meas tran ru2 when v(tri)=1.0 rise=1 from=80.5u
meas tran ru3 when v(tri)=1.2 rise=1 from=80.5u
meas tran ru4 when v(tri)=1.4 rise=1 from=80.5u
let source_error_pct = 100*abs((ru2-ru1)/(ru4-ru3) - 1)

echo "vtp_v = $&vtp_v"
echo "tri_mean_v = $&tri_mean_v"
echo "slope_up_vus = $&slope_up_vus"
echo "slope_down_vus = $&slope_down_vus"
echo "slope_mismatch_pct = $&slope_mismatch_pct"
echo "idd_ua = $&idd_ua"
echo "clk_ok_fall_us = $&clk_ok_fall_us"
echo "clk_ok_min_v = $&clk_ok_min_v"

* clock stopped low at the top of a rising ramp, so the sink runs tri down past 0.4 V
alterparam hold=0
alterparam tstop=81.75u
reset
tran 2n 90u 0 5n
let half = v(vdda)[0]/2
meas tran toklo when v(clk_ok)=half fall=last
let clk_ok_fall_low_us = (toklo - 81.75u)*1e6
meas tran rd1 when v(tri)=1.0 fall=1 from=81.75u
meas tran rd2 when v(tri)=0.8 fall=1 from=81.75u
meas tran rd3 when v(tri)=0.6 fall=1 from=81.75u
meas tran rd4 when v(tri)=0.4 fall=1 from=81.75u
let sink_error_pct = 100*abs((rd2-rd1)/(rd4-rd3) - 1)
let source_error_pct = tran1.source_error_pct
let slope_linearity_pct = source_error_pct
if sink_error_pct > slope_linearity_pct
  let slope_linearity_pct = sink_error_pct
end

echo "clk_ok_fall_low_us = $&clk_ok_fall_low_us"
echo "source_error_pct = $&source_error_pct"
echo "sink_error_pct = $&sink_error_pct"
echo "slope_linearity_pct = $&slope_linearity_pct"
.endc
.end
