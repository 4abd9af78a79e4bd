* start-up bench: power-up from zero, then enable to a settled, correctly switching output, input shorted
.param vbat=3.6 amp=0 tone=4k vcm_in=0.9 t_up=20u t_en=24u t_stop=1 t_tone=50u
.include channel.inc
.save v(clk) v(xdut.cmp_p) v(xdut.cmp_n)
.control
set filetype=binary
tran 10n 100u 0 50n
write channel.raw
.endc
