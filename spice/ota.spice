* integrator OTA, folded cascode into class-AB output, resistive CMFB with an integrating trim
.subckt ota vdda agnd inp inn outp outn vcm ibias

* bias input
XMbias ibias ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, long for matching
XMbiasp bias_p ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into pmos reference
XMrefp bias_p bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA pmos unit

* cascode bias
XMbiasc casc_p ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMcascref casc_p casc_p vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets about 0.3 V across the fold sources

* class-AB gate stacks
XMstackn ab_n bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA
XMdn2 ab_n ab_n stack_n agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of floating nmos
XMdn1 stack_n stack_n agnd agnd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ output nmos over 8
XMdp1 stack_p stack_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output pmos over 8
XMdp2 ab_p ab_p stack_p vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ replica of floating pmos
XMstackp ab_p ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA

* input pair
XMtail1 tail ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA of 20 uA tail
XMtail2 tail ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA of 20 uA tail
XMinp fold_p inp tail agnd sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ area for offset, lvt for 0.9 V input CM
XMinn fold_n inn tail agnd sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ area for offset, lvt for 0.9 V input CM

* fold sources
XMfoldp1 fold_p bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA of 20 uA fold
XMfoldp2 fold_p bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA of 20 uA fold
XMfoldn1 fold_n bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA of 20 uA fold
XMfoldn2 fold_n bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA of 20 uA fold

* pmos cascodes
XMcascp gate_pp casc_p fold_p vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vdsat at 10 uA
XMcascn gate_pn casc_p fold_n vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vdsat at 10 uA

* floating class-AB control
XMfloatpp gate_np ab_p gate_pp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 5 uA, matches stack
XMfloatnp gate_pp ab_n gate_np agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, matches stack
XMfloatpn gate_nn ab_p gate_pn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 5 uA, matches stack
XMfloatnn gate_pn ab_n gate_nn agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, matches stack

* fold sinks
XMsinkp gate_np ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 5 uA
XMsinkn gate_nn ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 5 uA
XMctrlp gate_np cm_ctrl agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB share, 5 uA nominal
XMctrln gate_nn cm_ctrl agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB share, 5 uA nominal

* output stage
XMoutpp outp gate_pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 44 uA, gm for the second pole
XMoutnp outp gate_np agnd agnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 44 uA, gm for the second pole
XMoutpn outn gate_pn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 44 uA, gm for the second pole
XMoutnn outn gate_nn agnd agnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 44 uA, gm for the second pole

* miller compensation
* Rc of about 16 kohm is well above 1/gm of the output stage on purpose, so its zero lands near the pole of the 26 pF network load.
XRcpp outp comp_pp agnd sky130_fd_pr__res_high_po w=1 l=50 $ about 16 kohm in series with Cc
XCcpp comp_pp gate_pp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Cc of 0.8 pF for 18 MHz GBW
XRcnp outp comp_np agnd sky130_fd_pr__res_high_po w=1 l=50 $ about 16 kohm in series with Cc
XCcnp comp_np gate_np sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Cc of 0.8 pF for 18 MHz GBW
XRcpn outn comp_pn agnd sky130_fd_pr__res_high_po w=1 l=50 $ about 16 kohm in series with Cc
XCcpn comp_pn gate_pn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Cc of 0.8 pF for 18 MHz GBW
XRcnn outn comp_nn agnd sky130_fd_pr__res_high_po w=1 l=50 $ about 16 kohm in series with Cc
XCcnn comp_nn gate_nn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Cc of 0.8 pF for 18 MHz GBW
* common-mode sense
XRsensep outp cm_sense agnd sky130_fd_pr__res_high_po w=1 l=1000 $ about 317 kohm, light load on the outputs
XCsensep outp cm_sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF speeds the sense past the CMFB crossover
XRsensen outn cm_sense agnd sky130_fd_pr__res_high_po w=1 l=1000 $ about 317 kohm, light load on the outputs
XCsensen outn cm_sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF speeds the sense past the CMFB crossover
* common-mode error amplifier
XMcmbias cm_bias ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMcmbiasref cm_bias cm_bias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vdsat, the pair source sits near vdda when cold
XMcmtail cm_tail cm_bias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 15 uA, so the sense side still feeds cm_ctrl 5 uA beside the trim
XMcmsense cm_ctrl cm_sense cm_tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion, lvt for headroom at 0.9 V
XMcmref cm_dump vcm cm_tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion, lvt for headroom at 0.9 V
XMcmctrl cm_ctrl cm_ctrl agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors 1:1 into sinks
XMcmdump cm_dump cm_dump agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances pair drains

* common-mode trim, integrating
XMtrimtail trim_tail cm_bias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XMtrimsense trim_ref cm_sense trim_tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 80 um2 sets the common-mode offset
XMtrimref cm_trim vcm trim_tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 80 um2 sets the common-mode offset
XMtrimdiode trim_ref trim_ref agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=10 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ long, low gm against the pair, two fingers for the centroid
XMtrimload cm_trim trim_ref agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=10 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ long, low gm against the pair, two fingers for the centroid
XCtrim cm_trim agnd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, trim path hands over to the fast path near 300 kHz
XMtrim cm_ctrl cm_trim agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 uA out of cm_ctrl at balance, gate near trim_ref


.ends ota
