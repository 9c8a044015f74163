* StrongARM comparator

* Diffusions are 0.29 um deep, so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.

* The input pair is PMOS with its tail switch at vdd, because an NMOS pair at a 0.6 V
* common mode is in weak inversion at ss, -40 C, 1.62 V. It is pfet_01v8 at minimum
* length, which is still strong there and matches about twice as well per area as
* pfet_01v8_lvt, so the pair stays small and kicks back less. The latch resets low while
* clk is low and decides on the rising edge. outp falls when inp is above inn, and outn
* when inp is below inn.
.subckt strongarm inp inn clk outp outn vdd vss

* input isolation
* Equal RC sections on both inputs make the tail's kick common mode. Without them
* the kick lands on V3, behind OA2's few hundred ohms, but hardly on the decoupled
* reference, and the trip point moved 17 mV up at tt. 1 kOhm and 1 pF settle in
* 1 ns, well inside the end of phase 1.
xrinp inp inp_iso vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrinn inn inn_iso vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xcinp inp_iso vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcinn inn_iso vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* invert the clock for the tail and reset switches
xckn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail switch
xtail tail ckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
xinp xp inp_iso tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xinn xn inn_iso tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cross-coupled latch
xlpp op on xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn on op xn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnp op on vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn on op vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
xrop op ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xron on ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrxp xp ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrxn xn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverters, high while the latch resets
xonp outp on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopp outp on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xonn outn op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopn outn op vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cckb ckb vss 3f
ctail tail vss 10f
cxp xp vss 5f
cxn xn vss 5f
cop op vss 2f
con on vss 2f
coutp outp vss 3f
coutn outn vss 3f

.ends strongarm
