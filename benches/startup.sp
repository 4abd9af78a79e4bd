* start-up bench: power-up from zero, then enable to a settled, correctly switching output, input shorted
* en at 24 us, hand-over 22.25 us later (every corner of the clean-clone run at 94e071d); the run
* goes on for the idle record of 20 carrier periods from 10 us after hand-over, whose alternation the
* idle_alternation rows take at ss and ff, so that the idle bench runs at tt alone.
.param vbat=3.6 amp=0 tone=4k vcm_in=0.9 t_up=20u t_en=24u t_stop=1 t_tone=50u phase=0
.include channel.inc
.save v(clk) v(xdut.cmp_p) v(xdut.cmp_n)
.control
set filetype=binary
* A tighter truncation check than the other channel decks. At ngspice's trtol of 7 one step could
* hold a comparator edge and the bridge edge after it, which dropped the pre-driver's 5.4 ns on that
* side, and near zero input the per-period means alternated by up to 42 mV at ff (doc/failures.md).
option trtol=2
tran 10n 112u 0 50n
write channel.raw
.endc
