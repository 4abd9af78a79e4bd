* torrent-bridge channel
.subckt torrent_bridge inp inn clk en vref outp outn vbat vdda agnd pgnd

* reference and triangle
xbias vdda agnd en vref iota itri icmp_p icmp_n bias
xtri vdda agnd tri_clk itri vref tri clk_ok tri_cm trigen

* integrator
xloop inp inn vip vin vop von outp outn vref hold vdda agnd loopnet
xota vdda agnd vip vin vop von tri_cm iota ota

* modulator
xcmpp vdda agnd vop tri cmp_p icmp_p cmp
xcmpn vdda agnd von tri cmp_n icmp_n cmp
xctrl clk en clk_ok cmp_p cmp_n tri_clk pwm_p pwm_n run hold vdda agnd ctrl

* power stage
xdrvp vdda vbat agnd pgnd pwm_p run pgp ngp predrv
xdrvn vdda vbat agnd pgnd pwm_n run pgn ngn predrv
xbrp vbat pgnd pgp ngp outp hbridge
xbrn vbat pgnd pgn ngn outn hbridge

* wire loads, estimated from a 0.6 mm by 0.5 mm floorplan
Cw_vip vip agnd 40f
Cw_vin vin agnd 40f
Cw_vop vop agnd 60f
Cw_von von agnd 60f
Cw_tri tri agnd 50f
Cw_tricm tri_cm agnd 40f
Cw_iota iota agnd 30f
Cw_itri itri agnd 30f
Cw_icmpp icmp_p agnd 30f
Cw_icmpn icmp_n agnd 30f
Cw_vref vref agnd 80f
Cw_triclk tri_clk agnd 20f
Cw_clkok clk_ok agnd 20f
Cw_cmpp cmp_p agnd 15f
Cw_cmpn cmp_n agnd 15f
Cw_pwmp pwm_p agnd 25f
Cw_pwmn pwm_n agnd 25f
Cw_run run agnd 40f
Cw_hold hold agnd 40f
Cw_pgp pgp pgnd 150f
Cw_ngp ngp pgnd 150f
Cw_pgn pgn pgnd 150f
Cw_ngn ngn pgnd 150f
Cw_outp outp pgnd 500f
Cw_outn outn pgnd 500f
.ends
