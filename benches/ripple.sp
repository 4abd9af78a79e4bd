* ripple bench: full-scale 4 kHz
* The worst ripple pieces lie near the tone's zero crossings, so the tone starts at phase 112 at
* t_tone = 25 us: it crosses zero at 72.2 and 197.2 us, and the record runs from 50 us, 25 us after
* the tone starts, to 30 degrees of the tone past the second crossing, 218.1 us. The first crossing
* lies 22.2 us into the record, past the 20.8 us (30 degrees) that the record holds before it.
.param vbat=5.0 amp=0.75 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=112 t_up=0
.include channel.inc
.control
set filetype=binary
tran 10n 220u 0 50n
write channel.raw
.endc
