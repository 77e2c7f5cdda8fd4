* ==================================================================================================
* echtra_ota.spice  Double-cascoded triode OTAs of G1 and G2
* ==================================================================================================
* Reed and Geiger, An Operational Transconductance Amplifier with Multiple-Inputs and a Wide Linear
* Range, sections The Cascode Circuit and The Multiple-Input OTA Structure.

.include echtra_element.spice

* --------------------------------------------------------------------------------------------------
* G1
* --------------------------------------------------------------------------------------------------
* Its mirror sets the 10 kHz gain, k*g1p/g1n, and sits outside the filter's loop, so it is drawn
* for matching: 115 um2 a device, 20 uA at 1 uA a square (pfet_01v8_lvt tt table, L 2 and 4,
* VSD 0.3).
* Its pole lies in the forward path alone, but it still moves the -90 degree point that Q is read
* at, so the device is no larger.
* The output device is 3% narrower (k = 0.97). With the feedback element's higher g at the lower
* level that this leaves on vo (about 16 mV below vin), the core loses about 0.4 dB, and the gain
* sits near -0.5 dB with the follower's own loss.
* The cascodes run in weak inversion at 0.25 uA a square, as in every mirror of the IP, so one
* vcp holds them all.
.subckt echtra_ota inp inn out vb vbc vcp pd vdd vss
XEP  mir  inp vb vbc vss echtra_element
XEN  out  inn vb vbc vss echtra_element
XM4  pin  mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=48    l=2.4 ad=13.92 as=13.92 pd=96.58  ps=96.58  nf=1
XM5  pout mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=46.56 l=2.4 ad=13.5  as=13.5  pd=93.7   ps=93.7   nf=1
XM6  mir  vcp pin  vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58 nf=1
XM7  out  vcp pout vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58 nf=1

* pull-down of the output while pd is high; the top level drives pd from the tuning block's
* hold, which is high in power-down and while a reference is missing
XM8A out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8B out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8C out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8D out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends echtra_ota

* --------------------------------------------------------------------------------------------------
* G2
* --------------------------------------------------------------------------------------------------
* Its mirror is inside the filter's loop, and its ratio error moves v1 and with it G2p's g, so it
* is the largest term of the cutoff's mismatch. Its pole raises Q and Q's spread over the corners
* with its area, so the lower devices are 34/1.7, near 40 MHz: 2.9 times the first cut's area.
.subckt echtra_ota_fast inp inn out vb vbc vcp pd vdd vss
XEP  mir  inp vb vbc vss echtra_element
XEN  out  inn vb vbc vss echtra_element
XM4  pin  mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1.7 ad=9.86 as=9.86 pd=68.58  ps=68.58  nf=1
XM5  pout mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1.7 ad=9.86 as=9.86 pd=68.58  ps=68.58  nf=1
XM6  mir  vcp pin  vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XM7  out  vcp pout vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* pull-down of the output while pd is high; the top level drives pd from the tuning block's
* hold, which is high in power-down and while a reference is missing
XM8A out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8B out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8C out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM8D out  pd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends echtra_ota_fast
