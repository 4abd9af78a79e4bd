* agreement bench: the transistor channel at 4 kHz and 16 mW, against the model at the same corner
* torrentmeas.agreement runs this deck on the corner's netlists and the model beside it, and fits the
* tone to the carrier-period means of half a tone period from 25 us after the tone starts (50 to 175 us)
.param amp=0.5096 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=0 t_up=0
.include channel.inc
.control
set filetype=binary
tran 10n 179u 0 50n
write channel.raw
.endc
