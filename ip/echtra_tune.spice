* ==================================================================================================
* echtra_tune.spice  Tuning loop: divider, replica, op-amp and bias
* ==================================================================================================

.include echtra_divider.spice
.include echtra_opamp.spice
.include echtra_element.spice

.subckt echtra_tune vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vb vbr vbc vcp vbl vcmo
+ hold vdd vss

* --------------------------------------------------------------------------------------------------
* Trim divider
* --------------------------------------------------------------------------------------------------
* vp and vn sit at vcm +- dV/2, 1.6% a code
XDIV  vref vp vn vcm pdb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss echtra_divider

* --------------------------------------------------------------------------------------------------
* Common-mode output
* --------------------------------------------------------------------------------------------------
* six 50 kOhm units, tapped at 5/6 of vref
XRM1  vref  cmt  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRM2  cmt   cm2  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRM3  cm2   cm3  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRM4  cm3   cm4  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRM5  cm4   cm5  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRM6  cm5   cmf  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XWMF  cmf   pdb  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* vcmo buffer: one gain stage, a symmetrical OTA whose outputs are scaled down 9:1 into a floating
* class-AB stack. The pair keeps a high gm/ID while only a ninth of its signal current charges cmh
* and cml, so those nodes integrate at about 0.12 MHz on 4.4 pF each. There is no Miller stage, whose
* own noise would reach vcmo above the crossover.

* tail: two reference units, 5 uA
XVTA  cmub  iref  vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XVSA  cmg   iref  cmu   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWTA  cmu   pdb   cmub  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XVTB  cmvb  iref  vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XVSB  cmg   iref  cmv   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWTB  cmv   pdb   cmvb  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* input pair: 2.5 uA a side at 0.19 uA a square, in weak inversion for a gm/ID near 21 at 85 C,
* and 270 um2 a side for an offset sigma near 0.5 mV. XVPA and XVPB sit on the tap.
XVPA  cma   cmt   cmg   vss  sky130_fd_pr__nfet_01v8_lvt w=30 l=4.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XVPB  cma   cmt   cmg   vss  sky130_fd_pr__nfet_01v8_lvt w=30 l=4.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XVNA  cmb   vcmo  cmg   vss  sky130_fd_pr__nfet_01v8_lvt w=30 l=4.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XVNB  cmb   vcmo  cmg   vss  sky130_fd_pr__nfet_01v8_lvt w=30 l=4.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1

* PMOS diodes and their 9:1 copies. A copy's current error reaches the input divided by the pair's
* gm/ID, so each copy gets 108 um2. W/L stays at 0.75, which holds vdsat near 0.1 V, because cmh
* leaves XVKA only 0.18 V at ss with 10 uA drawn.
XVLA  cma   cma   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=81 l=12 ad=23.49 as=23.49 pd=162.58 ps=162.58 nf=1
XVLB  cmb   cmb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=81 l=12 ad=23.49 as=23.49 pd=162.58 ps=162.58 nf=1
XVKA  cmh   cma   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=9 l=12 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
XVKB  cmn   cmb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=9 l=12 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1

* NMOS mirror for the vcmo side at 0.3 uA. Each device sits over about 280 kOhm, which halves its
* noise current and still leaves cml 0.1 V of room at ss.
XVMD  cmn   cmn   cmr   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XVMO  cml   cmn   cmo   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XVRD  cmr   vss   vss  sky130_fd_pr__res_high_po_0p35 l=300
XVRO  cmo   vss   vss  sky130_fd_pr__res_high_po_0p35 l=300

* Stack: the two 0.3 uA branches run through two diodes between the output gates. The outputs are
* 6.7 and 3.3 times their diodes, bodies on their sources, which sets the quiescent current. The
* NMOS output is wide so that its gate stays low enough for XVKA with 10 uA drawn at ss.
XVDN  cmh   cmh   cmm   cmm  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XWVS  cmq   hold  cmm   cmm  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XVDP  cml   cml   cmq   cmq  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XVON  cmpd  cmh   vcmo  vcmo sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XVOP  cmsd  cml   vcmo  vcmo sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* 30 kOhm in each follower's drain. At release both followers start fully on, and these hold their
* common current near 30 uA until the stack has moved the gates. 10 uA of load drops 0.3 V, and
* vcmo still moves under 0.5 mV at ss and 1.7 V.
XRPD  cmpd  cmp   vss  sky130_fd_pr__res_high_po_0p35 l=32.3
XRSD  cms   cmsd  vss  sky130_fd_pr__res_high_po_0p35 l=32.3
XWOP  cmp   hold  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWON  cms   holdb vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* Integrating caps on the output gates, and the output cap that holds the followers' own noise
* above the crossover, 7,782 um2 of MIM in all
XVCH  cmh   vss   sky130_fd_pr__cap_mim_m3_1 w=47 l=47
XVCL  cml   vss   sky130_fd_pr__cap_mim_m3_1 w=47 l=47
XVCO  vcmo  vss   sky130_fd_pr__cap_mim_m3_1 w=58 l=58

* Hold: the stack and both output drains are open, cmh sits at vdd and cml at vss, and vcmo is held
* on the tap, which sits at vref in power-down. These follow hold rather than pd, so the same preset
* covers the supply ramp, where the integrating nodes would otherwise start from vss and take about
* 15 us to slew to their levels.
XWVH  cmh   holdb vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XWVL  cml   hold  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XWVC  vcmo  holdb cmt   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* --------------------------------------------------------------------------------------------------
* Power-down, supply and reference detectors
* --------------------------------------------------------------------------------------------------
XLPN  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLPP  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Supply: nd falls once 0.52 vdd passes the iref pin, whose diode voltage moves only 0.75 to 0.81 V
* over the corners, so once vdd passes 1.44 to 1.56 V, where every mirror conducts. The tail's
* 2.5 uA into XLDC then delays the fall by about 1 us, so a fast ramp has ended before the loop is
* released. pd opens the string at the top, so it draws nothing then. The vref comparator below
* shares the string's half-vdd tap.
XLDS  vdt   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XRD1  vdt   vq    vss      sky130_fd_pr__res_high_po_0p35 l=413
XRD2  vq    vh    vss      sky130_fd_pr__res_high_po_0p35 l=16
XRD3  vh    vss   vss      sky130_fd_pr__res_high_po_0p35 l=430
XLDA  nd    vq    dt    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLDB  dd    iref  dt    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLDD  dd    dd    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XLDE  nd    dd    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XLDT  dtb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLDW  dtm   pdb   dtb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLDU  dt    iref  dtm   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLDC  vdd   nd    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XLDH  nd    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* Hysteresis: once released, holdb sinks half a unit (1.25 uA) from nd, so the comparator must
* swing about 40 mV (80 mV of vdd) to assert hold again, and a 20 mV bump of the iref pin as the
* loop starts cannot bring hold back while nd crosses the gate's threshold.
XLDK  nd    holdb dk    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLDM  dk    iref  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* vref: present once vcm (5/6 of vref) passes vh, that is vref above 0.6 vdd (1.02 to 1.14 V),
* which clears the replica's triode limit at every corner. The comparator's tail is a reference
* unit cut in power-down, and XLVH holds nv high then, so that nv falls once at every wake-up.
XLCA  nv    vcm   ct    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLCB  cd    vh    ct    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLCC  cd    cd    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XLCD  nv    cd    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XLCT  ctb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLCS  ctm   pdb   ctb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLCU  ct    iref  ctm   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLVH  nv    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* the same hysteresis, about 40 mV of vcm (50 mV of vref)
XLVK  nv    holdb vk    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLVM  vk    iref  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* iref: the pin's diode voltage pulls ni low against a weak pull-up, which pd opens. Each pull-up
* is two 0.42/16 in series, because no pfet_01v8 model bin reaches a longer single device.
XLIN  ni    iref  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLIP  ni    vss   pi1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLIQ  pi1   vss   pi    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLIS  pi    pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* holdb = nor(nv, ni, nd, pd), hold = not holdb. hold is asserted from the start of a supply
* ramp, because its own pull-up is lvt and conducts well before the series pull-ups of holdb can.
* At the top level hold also drives the core's and the buffer's pull-downs, so v1, vo and vout sit
* at vss while it is asserted.
XLN1  holdb nv    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLN2  holdb ni    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLN3  holdb nd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLN4  holdb pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLP1  h1    nv    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLP2  h2    ni    h1    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLP3  h3    nd    h2    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLP4  holdb pd    h3    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLHN  hold  holdb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XLHP  hold  holdb vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* vb held at vss while hold is asserted
XWHB  vb    hold  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* --------------------------------------------------------------------------------------------------
* Reference
* --------------------------------------------------------------------------------------------------
* iref is a self-cascoded diode at every moment: four units of 4/8 under 4/2, both gates on the
* pin. Each copy below is the same two-device unit with its gates on iref, which keeps its level in
* power-down, so that waking moves no pin. pd cuts each copy between its two devices instead, and
* the reference's own switch XWR, always on, matches their drop.
XMRA  nrb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMRB  nrb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMRC  nrb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMRD  nrb   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSA  iref  iref  nr    vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSB  iref  iref  nr    vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSC  iref  iref  nr    vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSD  iref  iref  nr    vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWR   nr    vdd   nrb   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Iref' = 1.75 iref, seven units, sunk from X
XMOA  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOB  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOC  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOD  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOE  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOF  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMOG  nob   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDA  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDB  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDC  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDD  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDE  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDF  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMDG  x     iref  no   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWO   no    pdb   nob   vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1

* --------------------------------------------------------------------------------------------------
* Bias lines
* --------------------------------------------------------------------------------------------------
* PMOS master: two units (5 uA) into a pfet_01v8_lvt diode at the op-amp output stage's density
XMPA  npb   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMPB  npb   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMQA  pbias iref  np   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMQB  pbias iref  np   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWP   np    pdb   npb   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMPD  pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XWPU  pbias pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* vbl: two PMOS copies (10 uA) into four 2/1 diodes at 1.25 uA a square, vdsat near 0.1 V, for
* the sinks that sit low (op-amp tail, buffer)
XMLA  vbl   pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMLB  vbl   pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMLE  vbl   vbl   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMLF  vbl   vbl   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMLG  vbl   vbl   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMLH  vbl   vbl   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* vbc = vb + 5 uA x 56 kOhm, so M2's drain sits a fixed step above Vds1 at every code. The step
* covers M3's VGS, 60 to 80 mV above M2's at its shorter length, and M2's vdsat with margin.
XMPV  vbc   pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XRVC  vbc   vb    vss      sky130_fd_pr__res_high_po_0p35 l=55.3

* vcp sets the lower mirror devices' VSD to 0.40 VSG(d), where d is a diode at about four times
* their density (10 uA less the divider's 4 uA), so the VSD follows the threshold from ss to ff,
* which a fixed step cannot. It splits the room between the lower device at the highest input
* level, the diode-side cascode at the lowest and the output cascode. The cascode replica that
* hangs from the tap is fed by an equal current from above, so the divider sees no load and the
* VSD holds its ratio at every resistor corner.
XMVD  vd    vd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XMVA  nvdb  iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVB  nvdb  iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVC  nvdb  iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVE  nvdb  iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVF  vd    iref  nvd  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVG  vd    iref  nvd  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVH  vd    iref  nvd  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMVI  vd    iref  nvd  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWV   nvd   pdb   nvdb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRV1  vdd   vtap  vss      sky130_fd_pr__res_high_po_0p35 l=79.4
XRV2  vtap  vd    vss      sky130_fd_pr__res_high_po_0p35 l=119.6
XMVK  vcp   vcp   vtap vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMWD  pw    pw    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMVT  vtap  pw    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMWA  nwb   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMWE  pw    iref  nw   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWW   nw    pdb   nwb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMCA  ncb   iref  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMCE  vcp   iref  nc   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XWC   nc    pdb   ncb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1


* --------------------------------------------------------------------------------------------------
* Replica
* --------------------------------------------------------------------------------------------------
* two copies of the OTA's element on each side, so the replica's own mismatch, which the loop
* copies into every G, averages over two; the cascode gates come in on vbr, joined to vb at the
* top level, so the loop can be broken there

* non-inverting side at vp, under the mirror's diode; inverting side at vn, drawn from X
XRPA  rmir  vp    vbr  vbc vss echtra_element
XRPB  rmir  vp    vbr  vbc vss echtra_element
XRNA  x     vn    vbr  vbc vss echtra_element
XRNB  x     vn    vbr  vbc vss echtra_element

* mirror at the OTAs' densities, two 720 um2 lower devices a side for matching
XRL1A rpin  rmir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL1B rpin  rmir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL2A rpo   rmir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL2B rpo   rmir  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRC1A rmir  vcp   rpin vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XRC1B rmir  vcp   rpin vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XRC2A x     vcp   rpo  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XRC2B x     vcp   rpo  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* --------------------------------------------------------------------------------------------------
* Loop
* --------------------------------------------------------------------------------------------------
* The op-amp holds X at the replica mirror's diode node rmir, and Rx returns X there, so both
* sides of that mirror sit at one drain voltage at every corner. Rx keeps X from being a second
* integrator. The op-amp's offset over Rx returns into the diode node and counts twice, so at
* 18 kOhm it moves G by about 0.64% a millivolt.
XRX   x     rmir  vss      sky130_fd_pr__res_high_po_0p35 l=17.77
* Preset of the op-amp's first stage: an eighth of a unit (0.31 uA) into a stacked diode a little
* denser than the output stage's 4 uA a square, so at release the output device sources slightly
* more than its working current and vb rises at once. The unit stays on in power-down, so pre keeps
* its level however long the power-down lasts. A 0.42 um unit carried a fifth of its share,
* because of its narrow-width threshold, and left pre 0.45 V high.
XMZA  nz    iref  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMZB  pre   iref  nz    vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMZD  pre   pre   pz    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMZE  pz    pre   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

XOP   rmir  x     vb   vbl iref  pre   hold holdb vdd vss echtra_opamp

.ends echtra_tune
