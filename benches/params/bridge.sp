Pre-driver and half-bridge at the battery, ideal current loads stepped between edges
.include @HEADER@
.include @NETLIST@

xdrive vdda vbat 0 0 pwm run pg ng predrv
xbridge vbat 0 pg ng out hbridge

* supplies
vdd vdda 0 @VDD@
vbat vbat 0 @VBAT@

* pwm and run as from the logic, 100 ohm with the channel's wire
vpwm pwm_source 0 pwl(@PWM@)
rpwm pwm_source pwm 100
cwpwm pwm 0 25f
vrun run_source 0 @VDD@
rrun run_source run 100
cwrun run 0 40f

* gate and output wire of the channel; the load current leaves the output node
cwpg pg 0 150f
cwng ng 0 150f
cwout out 0 500f
iload out 0 pwl(@LOAD@)

.control
save v(pwm) v(out)
tran 0.1n @STOP@ 0 @MAX_STEP@
write bridge.raw v(pwm) v(out)
.endc
.end
