Ranzo stability: loop gains of the three OTAs in every clock phase
.include circuits/ota_add.spice
.include circuits/ota_sub.spice
.include circuits/ota_int.spice

* Each loop is measured on its own copy of the OTA inside a copy of its switched-capacitor
* network (sizes as in adder.spice and subtractor.spice, and the integrator of the plan with
* 1 pF / 4 pF inputs and 1 pF feedback), with the switches of that phase fixed on (kit devices)
* and the others left out. The adder and subtractor have no differential loop in PH1, because
* the outputs are shorted and the summing nodes held at VCMI there.
* Differential loops are broken at the OTA outputs and measured by double injection
* (voltage copy and current copy). The CMFB loop is internal to the OTA, so its return ratio is
* taken from the output common-mode impedance with and without the mirror node pg held by a
* large capacitor: T = Z_held / Z_closed - 1. In the phases where the summing nodes float, the
* held plant has a positive common-mode loop of its own (output to summing node through C_f, then
* the pair's tail), so T is negative at low frequency there. The margin printed is then the
* angle between T and -1 at the unity crossing, which is the phase margin in the usual case.
* Inductors of 1 TH and the B sources only set the operating point of the floating nodes
* (summing nodes, bottom plates, cmc), at the values the switched circuit settles to.

.subckt amp_amplify_1 NP NN XP XN VCMI VDD VSS
xcfn XN frp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp XP frn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xfbnn frp VDD NP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfbnp frp VSS NP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfbpn frn VDD NN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfbpp frn VSS NN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcb1n b1n XN sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
lb1n b1n pcm 1e12
cwb1n b1n VSS 20f
xcb2n b2n XN sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
lb2n b2n pcm 1e12
cwb2n b2n VSS 20f
xcb1p b1p XP sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
lb1p b1p pcm 1e12
cwb1p b1p VSS 20f
xcb2p b2p XP sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
lb2p b2p pcm 1e12
cwb2p b2p VSS 20f
xs1 b1n VDD b1p VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 b2n VDD b2p VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcbgb1n b1n VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbgb1p b1p VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbgb2n b2n VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbgb2p b2p VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
vpcm pcm VSS 0.5
cwxn XN VSS 20f
cwxp XP VSS 20f
cwfrp frp VSS 20f
cwfrn frn VSS 20f
* integrator tracking caps through its PH2 switches (W 1 and 2 as in integrator.spice)
xtkpn NP VDD tp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkpp NP VSS tp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtknn NN VDD tn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtknp NN VSS tn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctp tp VCMI sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xctn tn VCMI sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwnp NP VSS 10f
cwnn NN VSS 10f
.ends amp_amplify_1

.subckt amp_amplify_5 NP NN XP XN VCMI VDD VSS
xcfn XN frp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcfp XP frn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xfbnn frp VDD NP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xfbnp frp VSS NP VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xfbpn frn VDD NN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xfbpp frn VSS NN VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6
xcb1n b1n XN sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
lb1n b1n pcm 1e12
cwb1n b1n VSS 20f
xcb2n b2n XN sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
lb2n b2n pcm 1e12
cwb2n b2n VSS 20f
xcb1p b1p XP sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
lb1p b1p pcm 1e12
cwb1p b1p VSS 20f
xcb2p b2p XP sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
lb2p b2p pcm 1e12
cwb2p b2p VSS 20f
xs1 b1n VDD b1p VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xs2 b2n VDD b2p VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xcbgb1n b1n VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xcbgb1p b1p VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xcbgb2n b2n VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xcbgb2p b2p VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
vpcm pcm VSS 0.5
cwxn XN VSS 20f
cwxp XP VSS 20f
cwfrp frp VSS 20f
cwfrn frn VSS 20f
* integrator tracking caps through its PH2 switches (W 1 and 2 as in integrator.spice)
xtkpn NP VDD tp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkpp NP VSS tp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtknn NN VDD tn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtknp NN VSS tn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctp tp VCMI sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xctn tn VCMI sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
cwnp NP VSS 10f
cwnn NN VSS 10f
.ends amp_amplify_5

.subckt amp_reset_1 OP ON XP XN VCMI VCMO VDD VSS
xtpnn XN VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpnp XN VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtppn XP VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtppp XP VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcfn XN frp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp XP frn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xpknn frp VDD VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpknp frp VSS VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpkpn frn VDD VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkpp frn VSS VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshn OP VDD ON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshp OP VSS ON VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1n b1n XN sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
xswb1n b1n VDD inb1n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbgb1n b1n VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rsrcb1n inb1n pcm 2k
cinb1n inb1n VSS 0.5p
xcb2n b2n XN sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
xswb2n b2n VDD inb2n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbgb2n b2n VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rsrcb2n inb2n pcm 2k
cinb2n inb2n VSS 0.5p
xcb1p b1p XP sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
xswb1p b1p VDD inb1p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbgb1p b1p VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rsrcb1p inb1p pcm 2k
cinb1p inb1p VSS 0.5p
xcb2p b2p XP sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
xswb2p b2p VDD inb2p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbgb2p b2p VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rsrcb2p inb2p pcm 2k
cinb2p inb2p VSS 0.5p
vpcm pcm VSS 0.5
cwxn XN VSS 20f
cwxp XP VSS 20f
cwop OP VSS 10f
cwon ON VSS 10f
.ends amp_reset_1

.subckt amp_reset_5 OP ON XP XN VCMI VCMO VDD VSS
xtpnn XN VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtpnp XN VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtppn XP VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtppp XP VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfn XN frp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcfp XP frn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xpknn frp VDD VCMO VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpknp frp VSS VCMO VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpkpn frn VDD VCMO VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpkpp frn VSS VCMO VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshn OP VDD ON VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshp OP VSS ON VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb1n b1n XN sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
xswb1n b1n VDD inb1n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbgb1n b1n VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
rsrcb1n inb1n pcm 2k
cinb1n inb1n VSS 0.5p
xcb2n b2n XN sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
xswb2n b2n VDD inb2n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbgb2n b2n VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
rsrcb2n inb2n pcm 2k
cinb2n inb2n VSS 0.5p
xcb1p b1p XP sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
xswb1p b1p VDD inb1p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbgb1p b1p VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
rsrcb1p inb1p pcm 2k
cinb1p inb1p VSS 0.5p
xcb2p b2p XP sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
xswb2p b2p VDD inb2p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbgb2p b2p VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
rsrcb2p inb2p pcm 2k
cinb2p inb2p VSS 0.5p
vpcm pcm VSS 0.5
cwxn XN VSS 20f
cwxp XP VSS 20f
cwop OP VSS 10f
cwon ON VSS 10f
.ends amp_reset_5

.subckt int_integrate NP NN XP XN VCMI VDD VSS
xcin XN NP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcip XP NN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn XN sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrn XN rn sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xssnn sn VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnp sn VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn rn VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnp rn VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsp XP sp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcrp XP rp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xsspn sp VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspp sp VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn rp VDD VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpp rp VSS VCMI VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwxn XN VSS 20f
cwxp XP VSS 20f
* comparator input and wiring
ccmp_p NP VSS 50f
ccmp_n NN VSS 50f
.ends int_integrate

.subckt int_hold NP NN XP XN VCMI VDD VSS
xcin XN NP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcip XP NN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwxn XN VSS 20f
cwxp XP VSS 20f
ccmp_p NP VSS 50f
ccmp_n NN VSS 50f
.ends int_hold

* supply and references (bench fixtures)
vdd vdd 0 {vdd}
ibn 0 vbn 10u
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 10u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcmi vcmi 0 {vdd/2}
vcmo vcmo 0 {vdd/2}

* aa: differential loop
xoaav xpaav xnaav oaaavp oaaavn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_add
vtaavp nbaavp oaaavp dc 0 ac 0.5
vtaavn nbaavn oaaavn dc 0 ac -0.5
xnaav nbaavp nbaavn xpaav xnaav vcmi vdd 0 amp_amplify_1
bxaavp fxaavp 0 v=v(vcmi)-(v(oaaavp)-v(oaaavn))/2
bxaavn fxaavn 0 v=v(vcmi)+(v(oaaavp)-v(oaaavn))/2
lxaavp fxaavp xpaav 1e12
lxaavn fxaavn xnaav 1e12
bcaav fcaav 0 v=max(0.2,min(1.4,(v(oaaavp)+v(oaaavn))/2-v(vcmo)+v(vbn)))
lcaav fcaav xoaav.cmc 1e12
xoaai xpaai xnaai oaaaip oaaain vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_add
vmaaip oaaaip nbaaip 0
vmaain oaaain nbaain 0
itaaip 0 nbaaip dc 0 ac 0.5
itaain 0 nbaain dc 0 ac -0.5
xnaai nbaaip nbaain xpaai xnaai vcmi vdd 0 amp_amplify_1
bxaaip fxaaip 0 v=v(vcmi)-(v(oaaaip)-v(oaaain))/2
bxaain fxaain 0 v=v(vcmi)+(v(oaaaip)-v(oaaain))/2
lxaaip fxaaip xpaai 1e12
lxaain fxaain xnaai 1e12
bcaai fcaai 0 v=max(0.2,min(1.4,(v(oaaaip)+v(oaaain))/2-v(vcmo)+v(vbn)))
lcaai fcaai xoaai.cmc 1e12

* sa: differential loop
xosav xpsav xnsav oasavp oasavn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_sub
vtsavp nbsavp oasavp dc 0 ac 0.5
vtsavn nbsavn oasavn dc 0 ac -0.5
xnsav nbsavp nbsavn xpsav xnsav vcmi vdd 0 amp_amplify_5
bxsavp fxsavp 0 v=v(vcmi)-(v(oasavp)-v(oasavn))/2
bxsavn fxsavn 0 v=v(vcmi)+(v(oasavp)-v(oasavn))/2
lxsavp fxsavp xpsav 1e12
lxsavn fxsavn xnsav 1e12
bcsav fcsav 0 v=max(0.2,min(1.4,(v(oasavp)+v(oasavn))/2-v(vcmo)+v(vbn)))
lcsav fcsav xosav.cmc 1e12
xosai xpsai xnsai oasaip oasain vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_sub
vmsaip oasaip nbsaip 0
vmsain oasain nbsain 0
itsaip 0 nbsaip dc 0 ac 0.5
itsain 0 nbsain dc 0 ac -0.5
xnsai nbsaip nbsain xpsai xnsai vcmi vdd 0 amp_amplify_5
bxsaip fxsaip 0 v=v(vcmi)-(v(oasaip)-v(oasain))/2
bxsain fxsain 0 v=v(vcmi)+(v(oasaip)-v(oasain))/2
lxsaip fxsaip xpsai 1e12
lxsain fxsain xnsai 1e12
bcsai fcsai 0 v=max(0.2,min(1.4,(v(oasaip)+v(oasain))/2-v(vcmo)+v(vbn)))
lcsai fcsai xosai.cmc 1e12

* ii: differential loop
xoiiv xpiiv xniiv oaiivp oaiivn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_int
vtiivp nbiivp oaiivp dc 0 ac 0.5
vtiivn nbiivn oaiivn dc 0 ac -0.5
xniiv nbiivp nbiivn xpiiv xniiv vcmi vdd 0 int_integrate
bxiivp fxiivp 0 v=v(vcmi)-(v(oaiivp)-v(oaiivn))/2
bxiivn fxiivn 0 v=v(vcmi)+(v(oaiivp)-v(oaiivn))/2
lxiivp fxiivp xpiiv 1e12
lxiivn fxiivn xniiv 1e12
bciiv fciiv 0 v=max(0.2,min(1.4,(v(oaiivp)+v(oaiivn))/2-v(vcmo)+v(vbn)))
lciiv fciiv xoiiv.cmc 1e12
xoiii xpiii xniii oaiiip oaiiin vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_int
vmiiip oaiiip nbiiip 0
vmiiin oaiiin nbiiin 0
itiiip 0 nbiiip dc 0 ac 0.5
itiiin 0 nbiiin dc 0 ac -0.5
xniii nbiiip nbiiin xpiii xniii vcmi vdd 0 int_integrate
bxiiip fxiiip 0 v=v(vcmi)-(v(oaiiip)-v(oaiiin))/2
bxiiin fxiiin 0 v=v(vcmi)+(v(oaiiip)-v(oaiiin))/2
lxiiip fxiiip xpiii 1e12
lxiiin fxiiin xniii 1e12
bciii fciii 0 v=max(0.2,min(1.4,(v(oaiiip)+v(oaiiin))/2-v(vcmo)+v(vbn)))
lciii fciii xoiii.cmc 1e12

* ih: differential loop
xoihv xpihv xnihv oaihvp oaihvn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_int
vtihvp nbihvp oaihvp dc 0 ac 0.5
vtihvn nbihvn oaihvn dc 0 ac -0.5
xnihv nbihvp nbihvn xpihv xnihv vcmi vdd 0 int_hold
bxihvp fxihvp 0 v=v(vcmi)-(v(oaihvp)-v(oaihvn))/2
bxihvn fxihvn 0 v=v(vcmi)+(v(oaihvp)-v(oaihvn))/2
lxihvp fxihvp xpihv 1e12
lxihvn fxihvn xnihv 1e12
bcihv fcihv 0 v=max(0.2,min(1.4,(v(oaihvp)+v(oaihvn))/2-v(vcmo)+v(vbn)))
lcihv fcihv xoihv.cmc 1e12
xoihi xpihi xnihi oaihip oaihin vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_int
vmihip oaihip nbihip 0
vmihin oaihin nbihin 0
itihip 0 nbihip dc 0 ac 0.5
itihin 0 nbihin dc 0 ac -0.5
xnihi nbihip nbihin xpihi xnihi vcmi vdd 0 int_hold
bxihip fxihip 0 v=v(vcmi)-(v(oaihip)-v(oaihin))/2
bxihin fxihin 0 v=v(vcmi)+(v(oaihip)-v(oaihin))/2
lxihip fxihip xpihi 1e12
lxihin fxihin xnihi 1e12
bcihi fcihi 0 v=max(0.2,min(1.4,(v(oaihip)+v(oaihin))/2-v(vcmo)+v(vbn)))
lcihi fcihi xoihi.cmc 1e12

* aa: common-mode loop
xoaac xpaac xnaac oaacp oaacn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_add
iiaacp 0 oaacp dc 0 ac 0.5
iiaacn 0 oaacn dc 0 ac 0.5
xnaac oaacp oaacn xpaac xnaac vcmi vdd 0 amp_amplify_1
bxaacp fxaacp 0 v=v(vcmi)-(v(oaacp)-v(oaacn))/2
bxaacn fxaacn 0 v=v(vcmi)+(v(oaacp)-v(oaacn))/2
lxaacp fxaacp xpaac 1e12
lxaacn fxaacn xnaac 1e12
bcaac fcaac 0 v=max(0.2,min(1.4,(v(oaacp)+v(oaacn))/2-v(vcmo)+v(vbn)))
lcaac fcaac xoaac.cmc 1e12
xoaah xpaah xnaah oaahp oaahn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_add
iiaahp 0 oaahp dc 0 ac 0.5
iiaahn 0 oaahn dc 0 ac 0.5
xnaah oaahp oaahn xpaah xnaah vcmi vdd 0 amp_amplify_1
chaah xoaah.pg vdd 1
bxaahp fxaahp 0 v=v(vcmi)-(v(oaahp)-v(oaahn))/2
bxaahn fxaahn 0 v=v(vcmi)+(v(oaahp)-v(oaahn))/2
lxaahp fxaahp xpaah 1e12
lxaahn fxaahn xnaah 1e12
bcaah fcaah 0 v=max(0.2,min(1.4,(v(oaahp)+v(oaahn))/2-v(vcmo)+v(vbn)))
lcaah fcaah xoaah.cmc 1e12

* ar: common-mode loop
xoarc xparc xnarc oarcp oarcn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_add
iiarcp 0 oarcp dc 0 ac 0.5
iiarcn 0 oarcn dc 0 ac 0.5
xnarc oarcp oarcn xparc xnarc vcmi vcmo vdd 0 amp_reset_1
bxarcp fxarcp 0 v=v(vcmi)-(v(oarcp)-v(oarcn))/2
bxarcn fxarcn 0 v=v(vcmi)+(v(oarcp)-v(oarcn))/2
lxarcp fxarcp xparc 1e12
lxarcn fxarcn xnarc 1e12
bcarc fcarc 0 v=max(0.2,min(1.4,(v(oarcp)+v(oarcn))/2-v(vcmo)+v(vbn)))
lcarc fcarc xoarc.cmc 1e12
xoarh xparh xnarh oarhp oarhn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_add
iiarhp 0 oarhp dc 0 ac 0.5
iiarhn 0 oarhn dc 0 ac 0.5
xnarh oarhp oarhn xparh xnarh vcmi vcmo vdd 0 amp_reset_1
charh xoarh.pg vdd 1
bxarhp fxarhp 0 v=v(vcmi)-(v(oarhp)-v(oarhn))/2
bxarhn fxarhn 0 v=v(vcmi)+(v(oarhp)-v(oarhn))/2
lxarhp fxarhp xparh 1e12
lxarhn fxarhn xnarh 1e12
bcarh fcarh 0 v=max(0.2,min(1.4,(v(oarhp)+v(oarhn))/2-v(vcmo)+v(vbn)))
lcarh fcarh xoarh.cmc 1e12

* sa: common-mode loop
xosac xpsac xnsac osacp osacn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_sub
iisacp 0 osacp dc 0 ac 0.5
iisacn 0 osacn dc 0 ac 0.5
xnsac osacp osacn xpsac xnsac vcmi vdd 0 amp_amplify_5
bxsacp fxsacp 0 v=v(vcmi)-(v(osacp)-v(osacn))/2
bxsacn fxsacn 0 v=v(vcmi)+(v(osacp)-v(osacn))/2
lxsacp fxsacp xpsac 1e12
lxsacn fxsacn xnsac 1e12
bcsac fcsac 0 v=max(0.2,min(1.4,(v(osacp)+v(osacn))/2-v(vcmo)+v(vbn)))
lcsac fcsac xosac.cmc 1e12
xosah xpsah xnsah osahp osahn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_sub
iisahp 0 osahp dc 0 ac 0.5
iisahn 0 osahn dc 0 ac 0.5
xnsah osahp osahn xpsah xnsah vcmi vdd 0 amp_amplify_5
chsah xosah.pg vdd 1
bxsahp fxsahp 0 v=v(vcmi)-(v(osahp)-v(osahn))/2
bxsahn fxsahn 0 v=v(vcmi)+(v(osahp)-v(osahn))/2
lxsahp fxsahp xpsah 1e12
lxsahn fxsahn xnsah 1e12
bcsah fcsah 0 v=max(0.2,min(1.4,(v(osahp)+v(osahn))/2-v(vcmo)+v(vbn)))
lcsah fcsah xosah.cmc 1e12

* sr: common-mode loop
xosrc xpsrc xnsrc osrcp osrcn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_sub
iisrcp 0 osrcp dc 0 ac 0.5
iisrcn 0 osrcn dc 0 ac 0.5
xnsrc osrcp osrcn xpsrc xnsrc vcmi vcmo vdd 0 amp_reset_5
bxsrcp fxsrcp 0 v=v(vcmi)-(v(osrcp)-v(osrcn))/2
bxsrcn fxsrcn 0 v=v(vcmi)+(v(osrcp)-v(osrcn))/2
lxsrcp fxsrcp xpsrc 1e12
lxsrcn fxsrcn xnsrc 1e12
bcsrc fcsrc 0 v=max(0.2,min(1.4,(v(osrcp)+v(osrcn))/2-v(vcmo)+v(vbn)))
lcsrc fcsrc xosrc.cmc 1e12
xosrh xpsrh xnsrh osrhp osrhn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_sub
iisrhp 0 osrhp dc 0 ac 0.5
iisrhn 0 osrhn dc 0 ac 0.5
xnsrh osrhp osrhn xpsrh xnsrh vcmi vcmo vdd 0 amp_reset_5
chsrh xosrh.pg vdd 1
bxsrhp fxsrhp 0 v=v(vcmi)-(v(osrhp)-v(osrhn))/2
bxsrhn fxsrhn 0 v=v(vcmi)+(v(osrhp)-v(osrhn))/2
lxsrhp fxsrhp xpsrh 1e12
lxsrhn fxsrhn xnsrh 1e12
bcsrh fcsrh 0 v=max(0.2,min(1.4,(v(osrhp)+v(osrhn))/2-v(vcmo)+v(vbn)))
lcsrh fcsrh xosrh.cmc 1e12

* ii: common-mode loop
xoiic xpiic xniic oiicp oiicn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_int
iiiicp 0 oiicp dc 0 ac 0.5
iiiicn 0 oiicn dc 0 ac 0.5
xniic oiicp oiicn xpiic xniic vcmi vdd 0 int_integrate
bxiicp fxiicp 0 v=v(vcmi)-(v(oiicp)-v(oiicn))/2
bxiicn fxiicn 0 v=v(vcmi)+(v(oiicp)-v(oiicn))/2
lxiicp fxiicp xpiic 1e12
lxiicn fxiicn xniic 1e12
bciic fciic 0 v=max(0.2,min(1.4,(v(oiicp)+v(oiicn))/2-v(vcmo)+v(vbn)))
lciic fciic xoiic.cmc 1e12
xoiih xpiih xniih oiihp oiihn vcmo vbn vbp vdd 0 0 vdd vdd 0 ota_int
iiiihp 0 oiihp dc 0 ac 0.5
iiiihn 0 oiihn dc 0 ac 0.5
xniih oiihp oiihn xpiih xniih vcmi vdd 0 int_integrate
chiih xoiih.pg vdd 1
bxiihp fxiihp 0 v=v(vcmi)-(v(oiihp)-v(oiihn))/2
bxiihn fxiihn 0 v=v(vcmi)+(v(oiihp)-v(oiihn))/2
lxiihp fxiihp xpiih 1e12
lxiihn fxiihn xniih 1e12
bciih fciih 0 v=max(0.2,min(1.4,(v(oiihp)+v(oiihn))/2-v(vcmo)+v(vbn)))
lciih fciih xoiih.cmc 1e12

* ih: common-mode loop
xoihc xpihc xnihc oihcp oihcn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_int
iiihcp 0 oihcp dc 0 ac 0.5
iiihcn 0 oihcn dc 0 ac 0.5
xnihc oihcp oihcn xpihc xnihc vcmi vdd 0 int_hold
bxihcp fxihcp 0 v=v(vcmi)-(v(oihcp)-v(oihcn))/2
bxihcn fxihcn 0 v=v(vcmi)+(v(oihcp)-v(oihcn))/2
lxihcp fxihcp xpihc 1e12
lxihcn fxihcn xnihc 1e12
bcihc fcihc 0 v=max(0.2,min(1.4,(v(oihcp)+v(oihcn))/2-v(vcmo)+v(vbn)))
lcihc fcihc xoihc.cmc 1e12
xoihh xpihh xnihh oihhp oihhn vcmo vbn vbp 0 vdd vdd 0 vdd 0 ota_int
iiihhp 0 oihhp dc 0 ac 0.5
iiihhn 0 oihhn dc 0 ac 0.5
xnihh oihhp oihhn xpihh xnihh vcmi vdd 0 int_hold
chihh xoihh.pg vdd 1
bxihhp fxihhp 0 v=v(vcmi)-(v(oihhp)-v(oihhn))/2
bxihhn fxihhn 0 v=v(vcmi)+(v(oihhp)-v(oihhn))/2
lxihhp fxihhp xpihh 1e12
lxihhn fxihhn xnihh 1e12
bcihh fcihh 0 v=max(0.2,min(1.4,(v(oihhp)+v(oihhn))/2-v(vcmo)+v(vbn)))
lcihh fcihh xoihh.cmc 1e12

* open-loop copy of ota_int for its DC gain
xogain gip gin gop gon vcmo vbn vbp 0 vdd 0 vdd vdd 0 ota_int
bgp fgp 0 v=v(vcmi)-(v(gop)-v(gon))/2
bgn fgn 0 v=v(vcmi)+(v(gop)-v(gon))/2
lgp fgp gip 1e12
lgn fgn gin 1e12
cgp gip sgp 1
cgn gin sgn 1
vgp sgp 0 dc 0 ac 0.5
vgn sgn 0 dc 0 ac -0.5
cglp gop 0 1p
cgln gon 0 1p
bgc fgc 0 v=max(0.2,min(1.4,(v(gop)+v(gon))/2-v(vcmo)+v(vbn)))
lgc fgc xogain.cmc 1e12

.control
set num_threads=1
ac dec 40 1e3 1e9

* differential loops by double injection
let worst_dm = 1000
let tv = -(v(oaaavp)-v(oaaavn))/(v(nbaavp)-v(nbaavn))
let iota = -(i(vmaaip)-i(vmaain))
let ti = iota/(1-iota)
let t_aa = (tv*ti-1)/(tv+ti+2)
let g_aa = db(t_aa)
let p_aa = 180/PI*cph(t_aa)
let lf = p_aa[0] - 360*floor((p_aa[0]+180)/360)
if abs(lf) > 90
  echo "note: dm loop aa is negative at 1 kHz, its held plant latches"
end
meas ac fc_dm_aa when g_aa=0 fall=last
meas ac ph_dm_aa find p_aa at=fc_dm_aa
let pm_dm_aa = 180 - abs(ph_dm_aa - 360*floor((ph_dm_aa+180)/360))
echo "pm_dm_aa = $&pm_dm_aa"
if pm_dm_aa < worst_dm
  let worst_dm = pm_dm_aa
end

let tv = -(v(oasavp)-v(oasavn))/(v(nbsavp)-v(nbsavn))
let iota = -(i(vmsaip)-i(vmsain))
let ti = iota/(1-iota)
let t_sa = (tv*ti-1)/(tv+ti+2)
let g_sa = db(t_sa)
let p_sa = 180/PI*cph(t_sa)
let lf = p_sa[0] - 360*floor((p_sa[0]+180)/360)
if abs(lf) > 90
  echo "note: dm loop sa is negative at 1 kHz, its held plant latches"
end
meas ac fc_dm_sa when g_sa=0 fall=last
meas ac ph_dm_sa find p_sa at=fc_dm_sa
let pm_dm_sa = 180 - abs(ph_dm_sa - 360*floor((ph_dm_sa+180)/360))
echo "pm_dm_sa = $&pm_dm_sa"
if pm_dm_sa < worst_dm
  let worst_dm = pm_dm_sa
end

let tv = -(v(oaiivp)-v(oaiivn))/(v(nbiivp)-v(nbiivn))
let iota = -(i(vmiiip)-i(vmiiin))
let ti = iota/(1-iota)
let t_ii = (tv*ti-1)/(tv+ti+2)
let g_ii = db(t_ii)
let p_ii = 180/PI*cph(t_ii)
let lf = p_ii[0] - 360*floor((p_ii[0]+180)/360)
if abs(lf) > 90
  echo "note: dm loop ii is negative at 1 kHz, its held plant latches"
end
meas ac fc_dm_ii when g_ii=0 fall=last
meas ac ph_dm_ii find p_ii at=fc_dm_ii
let pm_dm_ii = 180 - abs(ph_dm_ii - 360*floor((ph_dm_ii+180)/360))
echo "pm_dm_ii = $&pm_dm_ii"
if pm_dm_ii < worst_dm
  let worst_dm = pm_dm_ii
end

let tv = -(v(oaihvp)-v(oaihvn))/(v(nbihvp)-v(nbihvn))
let iota = -(i(vmihip)-i(vmihin))
let ti = iota/(1-iota)
let t_ih = (tv*ti-1)/(tv+ti+2)
let g_ih = db(t_ih)
let p_ih = 180/PI*cph(t_ih)
let lf = p_ih[0] - 360*floor((p_ih[0]+180)/360)
if abs(lf) > 90
  echo "note: dm loop ih is negative at 1 kHz, its held plant latches"
end
meas ac fc_dm_ih when g_ih=0 fall=last
meas ac ph_dm_ih find p_ih at=fc_dm_ih
let pm_dm_ih = 180 - abs(ph_dm_ih - 360*floor((ph_dm_ih+180)/360))
echo "pm_dm_ih = $&pm_dm_ih"
if pm_dm_ih < worst_dm
  let worst_dm = pm_dm_ih
end

* common-mode loops from the output impedances
let worst_cm = 1000
let zc = (v(oaacp)+v(oaacn))/2
let zh = (v(oaahp)+v(oaahn))/2
let t_aacm = zh/zc-1
let g_aacm = db(t_aacm)
let p_aacm = 180/PI*cph(t_aacm)
let lf = p_aacm[0] - 360*floor((p_aacm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop aa is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_aa when g_aacm=0 fall=last
meas ac ph_cm_aa find p_aacm at=fc_cm_aa
let pm_cm_aa = 180 - abs(ph_cm_aa - 360*floor((ph_cm_aa+180)/360))
echo "pm_cm_aa = $&pm_cm_aa"
if pm_cm_aa < worst_cm
  let worst_cm = pm_cm_aa
end

let zc = (v(oarcp)+v(oarcn))/2
let zh = (v(oarhp)+v(oarhn))/2
let t_arcm = zh/zc-1
let g_arcm = db(t_arcm)
let p_arcm = 180/PI*cph(t_arcm)
let lf = p_arcm[0] - 360*floor((p_arcm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop ar is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_ar when g_arcm=0 fall=last
meas ac ph_cm_ar find p_arcm at=fc_cm_ar
let pm_cm_ar = 180 - abs(ph_cm_ar - 360*floor((ph_cm_ar+180)/360))
echo "pm_cm_ar = $&pm_cm_ar"
if pm_cm_ar < worst_cm
  let worst_cm = pm_cm_ar
end

let zc = (v(osacp)+v(osacn))/2
let zh = (v(osahp)+v(osahn))/2
let t_sacm = zh/zc-1
let g_sacm = db(t_sacm)
let p_sacm = 180/PI*cph(t_sacm)
let lf = p_sacm[0] - 360*floor((p_sacm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop sa is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_sa when g_sacm=0 fall=last
meas ac ph_cm_sa find p_sacm at=fc_cm_sa
let pm_cm_sa = 180 - abs(ph_cm_sa - 360*floor((ph_cm_sa+180)/360))
echo "pm_cm_sa = $&pm_cm_sa"
if pm_cm_sa < worst_cm
  let worst_cm = pm_cm_sa
end

let zc = (v(osrcp)+v(osrcn))/2
let zh = (v(osrhp)+v(osrhn))/2
let t_srcm = zh/zc-1
let g_srcm = db(t_srcm)
let p_srcm = 180/PI*cph(t_srcm)
let lf = p_srcm[0] - 360*floor((p_srcm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop sr is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_sr when g_srcm=0 fall=last
meas ac ph_cm_sr find p_srcm at=fc_cm_sr
let pm_cm_sr = 180 - abs(ph_cm_sr - 360*floor((ph_cm_sr+180)/360))
echo "pm_cm_sr = $&pm_cm_sr"
if pm_cm_sr < worst_cm
  let worst_cm = pm_cm_sr
end

let zc = (v(oiicp)+v(oiicn))/2
let zh = (v(oiihp)+v(oiihn))/2
let t_iicm = zh/zc-1
let g_iicm = db(t_iicm)
let p_iicm = 180/PI*cph(t_iicm)
let lf = p_iicm[0] - 360*floor((p_iicm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop ii is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_ii when g_iicm=0 fall=last
meas ac ph_cm_ii find p_iicm at=fc_cm_ii
let pm_cm_ii = 180 - abs(ph_cm_ii - 360*floor((ph_cm_ii+180)/360))
echo "pm_cm_ii = $&pm_cm_ii"
if pm_cm_ii < worst_cm
  let worst_cm = pm_cm_ii
end

let zc = (v(oihcp)+v(oihcn))/2
let zh = (v(oihhp)+v(oihhn))/2
let t_ihcm = zh/zc-1
let g_ihcm = db(t_ihcm)
let p_ihcm = 180/PI*cph(t_ihcm)
let lf = p_ihcm[0] - 360*floor((p_ihcm[0]+180)/360)
if abs(lf) > 90
  echo "note: cm loop ih is negative at 1 kHz, its held plant latches"
end
meas ac fc_cm_ih when g_ihcm=0 fall=last
meas ac ph_cm_ih find p_ihcm at=fc_cm_ih
let pm_cm_ih = 180 - abs(ph_cm_ih - 360*floor((ph_cm_ih+180)/360))
echo "pm_cm_ih = $&pm_cm_ih"
if pm_cm_ih < worst_cm
  let worst_cm = pm_cm_ih
end

* ota_int open-loop gain
let g_int = db(v(gop)-v(gon))
meas ac int_gain find g_int at=1e3

echo "dm_phase_margin_deg = $&worst_dm"
echo "cm_phase_margin_deg = $&worst_cm"
echo "int_dc_gain_db = $&int_gain"
.endc
.end
