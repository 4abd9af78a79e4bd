* power bench: full-scale 4 kHz
.param vbat=2.7 amp=0.75 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=0 t_up=0
.include channel.inc
.control
set filetype=binary
tran 10n 301u 0 50n
write channel.raw
.endc
