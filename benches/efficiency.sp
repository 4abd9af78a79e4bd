* efficiency bench: 16 mW into the receiver at 4 kHz
* 0.5096 V differential gives 1.015 V at the output through the gain of 500/251, and the receiver's
* 32.1 ohm at 4 kHz then carries 31.6 mA, 16.0 mW in its 32 ohm
.param vbat=3.6 amp=0.5096 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=0 t_up=0
.include channel.inc
.control
set filetype=binary
tran 10n 301u 0 50n
write channel.raw
.endc
