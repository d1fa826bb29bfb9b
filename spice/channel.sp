.subckt channel tx rx ntx1 nrx1 ntx2 nrx2 rscale=1 cscale=1

* ROUTE VALUES PER MM
* Top-metal route on each die, met5 4 um wide at 0.0285 ohm/sq with the kit's met5 tc1.
.param rdie_mm=7.0 cdie_mm=0.2p tcdie=3.5e-3
* Interposer line 2 um wide in thick copper. Its resistance is fitted to 2.5 dB of loss
* at 1 GHz between 50-ohm ports at 25 C with the neighbours' ends grounded, by
* python3 -m batwire.channel.
.param rint_mm=3.17 cint_mm=0.2p tcint=3.93e-3
* Bump and ESD at each end of the interposer, and coupling to each neighbour as a
* fraction of the route's own ground capacitance.
.param cbump=150f kcouple=0.15

* METAL TEMPERATURE COEFFICIENTS
.model rdie_metal r tnom=25 tc1={tcdie}
.model rint_metal r tnom=25 tc1={tcint}

* SECTIONS
* Two pi sections per mm, so one section is 0.5 mm and the halves of adjacent sections merge.
.param rdie={0.5*rdie_mm} rint={0.5*rint_mm}
.param cdie={0.5*cdie_mm*cscale} cint={0.5*cint_mm*cscale}

* VICTIM
rv1 tx v1 rdie_metal r={rdie*rscale}
rv2 v1 v2 rdie_metal r={rdie*rscale}
rv3 v2 v3 rint_metal r={rint*rscale}
rv4 v3 v4 rint_metal r={rint*rscale}
rv5 v4 v5 rint_metal r={rint*rscale}
rv6 v5 v6 rint_metal r={rint*rscale}
rv7 v6 v7 rint_metal r={rint*rscale}
rv8 v7 v8 rint_metal r={rint*rscale}
rv9 v8 v9 rint_metal r={rint*rscale}
rv10 v9 v10 rint_metal r={rint*rscale}
rv11 v10 v11 rdie_metal r={rdie*rscale}
rv12 v11 rx rdie_metal r={rdie*rscale}
cv0 tx 0 {cdie/2}
cv1 v1 0 {cdie}
cv2 v2 0 {cdie/2+cint/2}
cv3 v3 0 {cint}
cv4 v4 0 {cint}
cv5 v5 0 {cint}
cv6 v6 0 {cint}
cv7 v7 0 {cint}
cv8 v8 0 {cint}
cv9 v9 0 {cint}
cv10 v10 0 {cint/2+cdie/2}
cv11 v11 0 {cdie}
cv12 rx 0 {cdie/2}
cvbump1 v2 0 {cbump*cscale}
cvbump2 v10 0 {cbump*cscale}

* NEIGHBOUR 1
ra1 ntx1 a1 rdie_metal r={rdie*rscale}
ra2 a1 a2 rdie_metal r={rdie*rscale}
ra3 a2 a3 rint_metal r={rint*rscale}
ra4 a3 a4 rint_metal r={rint*rscale}
ra5 a4 a5 rint_metal r={rint*rscale}
ra6 a5 a6 rint_metal r={rint*rscale}
ra7 a6 a7 rint_metal r={rint*rscale}
ra8 a7 a8 rint_metal r={rint*rscale}
ra9 a8 a9 rint_metal r={rint*rscale}
ra10 a9 a10 rint_metal r={rint*rscale}
ra11 a10 a11 rdie_metal r={rdie*rscale}
ra12 a11 nrx1 rdie_metal r={rdie*rscale}
ca0 ntx1 0 {cdie/2}
ca1 a1 0 {cdie}
ca2 a2 0 {cdie/2+cint/2}
ca3 a3 0 {cint}
ca4 a4 0 {cint}
ca5 a5 0 {cint}
ca6 a6 0 {cint}
ca7 a7 0 {cint}
ca8 a8 0 {cint}
ca9 a9 0 {cint}
ca10 a10 0 {cint/2+cdie/2}
ca11 a11 0 {cdie}
ca12 nrx1 0 {cdie/2}
cabump1 a2 0 {cbump*cscale}
cabump2 a10 0 {cbump*cscale}

* NEIGHBOUR 2
rb1 ntx2 b1 rdie_metal r={rdie*rscale}
rb2 b1 b2 rdie_metal r={rdie*rscale}
rb3 b2 b3 rint_metal r={rint*rscale}
rb4 b3 b4 rint_metal r={rint*rscale}
rb5 b4 b5 rint_metal r={rint*rscale}
rb6 b5 b6 rint_metal r={rint*rscale}
rb7 b6 b7 rint_metal r={rint*rscale}
rb8 b7 b8 rint_metal r={rint*rscale}
rb9 b8 b9 rint_metal r={rint*rscale}
rb10 b9 b10 rint_metal r={rint*rscale}
rb11 b10 b11 rdie_metal r={rdie*rscale}
rb12 b11 nrx2 rdie_metal r={rdie*rscale}
cb0 ntx2 0 {cdie/2}
cb1 b1 0 {cdie}
cb2 b2 0 {cdie/2+cint/2}
cb3 b3 0 {cint}
cb4 b4 0 {cint}
cb5 b5 0 {cint}
cb6 b6 0 {cint}
cb7 b7 0 {cint}
cb8 b8 0 {cint}
cb9 b9 0 {cint}
cb10 b10 0 {cint/2+cdie/2}
cb11 b11 0 {cdie}
cb12 nrx2 0 {cdie/2}
cbbump1 b2 0 {cbump*cscale}
cbbump2 b10 0 {cbump*cscale}

* COUPLING
cka0 tx ntx1 {kcouple*cdie/2}
cka1 v1 a1 {kcouple*cdie}
cka2 v2 a2 {kcouple*(cdie/2+cint/2)}
cka3 v3 a3 {kcouple*cint}
cka4 v4 a4 {kcouple*cint}
cka5 v5 a5 {kcouple*cint}
cka6 v6 a6 {kcouple*cint}
cka7 v7 a7 {kcouple*cint}
cka8 v8 a8 {kcouple*cint}
cka9 v9 a9 {kcouple*cint}
cka10 v10 a10 {kcouple*(cint/2+cdie/2)}
cka11 v11 a11 {kcouple*cdie}
cka12 rx nrx1 {kcouple*cdie/2}

ckb0 tx ntx2 {kcouple*cdie/2}
ckb1 v1 b1 {kcouple*cdie}
ckb2 v2 b2 {kcouple*(cdie/2+cint/2)}
ckb3 v3 b3 {kcouple*cint}
ckb4 v4 b4 {kcouple*cint}
ckb5 v5 b5 {kcouple*cint}
ckb6 v6 b6 {kcouple*cint}
ckb7 v7 b7 {kcouple*cint}
ckb8 v8 b8 {kcouple*cint}
ckb9 v9 b9 {kcouple*cint}
ckb10 v10 b10 {kcouple*(cint/2+cdie/2)}
ckb11 v11 b11 {kcouple*cdie}
ckb12 rx nrx2 {kcouple*cdie/2}

.ends channel
