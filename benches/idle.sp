* idle bench: input shorted, supply power after hand-over
.param vbat=3.6 amp=0 tone=4k vcm_in=0.9 t_en=2u t_stop=1 t_tone=25u phase=0 t_up=0
.include channel.inc
.control
set filetype=binary
* A tighter truncation check than the other channel decks. At ngspice's trtol of 7 one step could
* hold a comparator edge and the bridge edge after it, which dropped the pre-driver's 5.4 ns on that
* side, and near zero input the per-period means alternated by up to 42 mV at ff (doc/failures.md).
option trtol=2
tran 10n 90u 0 50n
write channel.raw
.endc
