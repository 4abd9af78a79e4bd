vdda_good: battery first, VDDA late, both bridge outputs must stay low

* supplies
Vbat vbat 0 pwl(0 0 20u {vbat})
Vbat_drive vbat_drive 0 pwl(0 0 20u {vbat})
Vdda vdda 0 pwl(0 0 50u 0 60u {vdd})

* run and the p command follow vdda, the n command stays low
Rrun vdda run 100
Rin_p vdda in_p 100
Rin_n 0 in_n 100

* two channels and the receiver
Xdrive_p vdda vbat_drive 0 0 in_p run pg_p ng_p predrv
Xbridge_p vbat 0 pg_p ng_p outp hbridge
Xdrive_n vdda vbat_drive 0 0 in_n run pg_n ng_n predrv
Xbridge_n vbat 0 pg_n ng_n outn hbridge
Cpad_p outp 0 20p
Cpad_n outn 0 20p
Rload outp load_mid 32
Lload load_mid outn 100u

Bload_ma load_ma 0 v=abs(i(Lload))*1e3
Bout_high out_high 0 v=max(v(outp),v(outn))

.tran 10n 70u 0 20n
.save v(vbat) v(vdda) v(outp) v(outn) v(load_ma) v(out_high) i(Vbat) i(Vbat_drive)

.meas tran imax_ma max v(load_ma) from=0 to=50u
.meas tran vout_max max v(out_high) from=0 to=50u
.meas tran ivbat_off_ua avg par('-i(Vbat_drive)*1e6') from=30u to=50u
.meas tran ivbat_on_ua avg par('-i(Vbat_drive)*1e6') from=66u to=70u
.meas tran vdda_trip_v find v(vdda) when v(outp)={vbat/2} rise=1
.end
