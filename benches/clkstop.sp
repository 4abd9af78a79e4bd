* clock-loss bench: the clock stops for 20 us with a signal present
* The tone starts as the mute ends (hand-over 24 us after t = 0) and the clock stops at 50 us,
* so the loop has run for about 25 us when the clock goes. The figures are printed only if hold fell
* 10 us or more before the stop; otherwise the bench prints nothing and its rows fail.
.param vbat=3.6 amp=0.75 tone=4k vcm_in=0.9 t_en=2u t_stop=50u t_tone=25u phase=0 t_up=0
.include channel.inc
.save v(xdut.clk_ok) v(xdut.run)
* The control section cannot read t_stop, so its times are written out: the stop is at 50 us.
.control
set filetype=binary
tran 10n 72u 0 50n
write channel.raw
let iabs = abs(i(vsense))
meas tran i_late max iabs from=65u to=70u
meas tran t_okfall when v(xdut.clk_ok)=0.9 fall=1 from=50u
meas tran t_holdfall when v(xdut.hold)=0.9 fall=1
let i_late_ma = i_late*1000
let clk_ok_fall_us = (t_okfall - 50u)*1e6
let hold_lead_us = (50u - t_holdfall)*1e6
print hold_lead_us
if hold_lead_us ge 10
  print i_late_ma clk_ok_fall_us
else
  echo "Error: hold fell less than 10 us before the clock stopped, so the loop was not running"
end
.endc
