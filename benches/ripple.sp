* ripple bench: full-scale 4 kHz
* The worst ripple pieces lie near the tone's zero crossings, so the tone starts at its peak (phase
* 90) at t_tone = 25 us: it crosses zero at 87.5 and 212.5 us, and the record runs from 50 us, 25 us
* after the tone starts, to 30 degrees of the tone past the second crossing, 233.3 us.
.param vbat=5.0 amp=0.75 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=90 t_up=0
.include channel.inc
.control
set filetype=binary
tran 10n 235u 0 50n
write channel.raw
.endc
