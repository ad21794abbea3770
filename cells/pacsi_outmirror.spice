* pacsi output mirror: regulated input at vref, regulated-cascode PMOS mirror, keep-alive sink
.subckt pacsi_outmirror vdd vss hold out p2b vbn vbp vref

* Main mirror, four equal fingers a side
xmin1 ain vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 115 um2 a side for the offset row, 1.6 um long for a low g_m/I, since the output devices' own noise reaches out unfiltered
xmin2 ain vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmin3 ain vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmin4 ain vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmout1 aout vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmout2 aout vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmout3 aout vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmout4 aout vmg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1.6 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Input cascode, regulated so that hold sits at vref
xmcin ain vcin hold vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ NMOS, so its source holds hold low-ohmic; wide, so vcin stays 0.15 V under vdd at ss_cold
xmsense vcin hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near threshold at vref, about 10 uA
xmref nref vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrl nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the load stays saturated with vcin 0.15 V under vdd at ss_cold
xmsl vcin nref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccin vcin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the hold loop

* Mirror gate loop
* The input mismatch integrates on ain. A PMOS senses ain, so the sense is inverting, and
* its current is folded into the vmg diode. Above the crossover, whatever noise reaches vmg
* goes to the output, so the fold and its copy run at a low g_m/I and copy one to one.
xmshin lsin lsin ain ain sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ level shift diode, PMOS like the sense device so the trip tracks it
xmshbin lsin vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.3 uA, equal to the output side's; its current leaves ain, so its noise reaches out below the crossover
xmp1 fold lsin vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.7 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ about 0.35 V overdrive, sets ain about 0.48 V under vdd; wide, since the fold carries the vmg diode's current
xmp2 fold lsin vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.7 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmp3 fold lsin vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.7 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmp4 fold lsin vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.7 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmfold1 fold fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.27 V overdrive, for a low g_m/I, since the fold's noise reaches vmg above the crossover
xmfold2 fold fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfold3 fold fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfold4 fold fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmg vmg fold vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copies the fold once, so that the fold's and the sense's noise reach vmg undoubled
xmd vmg vmg vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1.6 ad=36.25 as=36.25 pd=250.58 ps=250.58 $ about 1.7 times the output's current, so the drive's noise reaches the output devices at about 0.6; as long as they, so the ratio holds over corners
* Bypass of the level shift above its g_m/C corner near 3 MHz, so that neither the shift nor its bias
* moves lsin in the band that reaches the output. It also removes the lsin pole from the loop.
xcbin ain lsin sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xcain1 ain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 1.6 pF, crossover under the vmg pole; more slows the read's settling at ss_hot
xcain2 ain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Output cascode and its amplifier, a copy of the sense stage at the current density of its fingers, so aout settles where ain does
xmcout out vcout aout aout sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ 0.15 um long, where the threshold is about 0.17 V lower, so vcout keeps the fold finger xmnout saturated at ss_cold
xmshout lsout lsout aout aout sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmshbout lsout vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbout aout lsout sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ bypass, as on the input side
xmpout vcout lsout vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.7 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ three quarters of a sense finger, at its current density; at half, the slower cascode loop left the injection ratio at ss_hot at 5.7
xmnout vcout fold vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.088 as=1.088 pd=8.08 ps=8.08 $ three quarters of a fold finger
xccout vcout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the output cascode loop, the cascode gate itself is bootstrapped

* Read filter
* With the load's diode, this is the one pole after the output device and its cascode, whose own noise
* no gate filter reaches. More costs settling at ss_hot, where the diode at 50 uA is slowest.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, the read path's last pole with the load's diode; it takes 5 nA off the read noise at ff_hot, which the faster fine loop spends

* Keep-alive
xmka1 ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five copies of the vbn master, 50 uA, the bottom of the range; in phase 1 the mirror draws about 5.8 times this, and carries no signal
xmka2 ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka3 ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka4 ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka5 ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xska hold p2b ka vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mV at 100 uA
.ends pacsi_outmirror
