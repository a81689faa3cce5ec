* the small core with 1.243136 ohm of wiring, a thousandth of r1, in the emitter path of q1 alone
.subckt bgr_core VCORE VBG VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS
X0 C1 VBG q1e VSS npn13g2 nx=1
X1 C2 VBG e2 VSS npn13g2 nx=8
X2 C3 VBG E3 VSS npn13g2 nx=1
X3 VCORE VSS VSS VSS npn13g2 nx=1
X4 e2 n1 VSS rppd l=4.54u w=2u
X5 n1 n2 VSS rppd l=4.54u w=2u
Rw0 n2 E 1e-3
Rw1 q1e E 1.243136
X6 E n3 VSS rppd l=4.54u w=2u
X7 n3 n4 VSS rppd l=4.54u w=2u
X8 n4 n5 VSS rppd l=4.54u w=2u
X9 n5 n6 VSS rppd l=4.54u w=2u
X10 n6 n7 VSS rppd l=4.54u w=2u
X11 n7 VSS VSS rppd l=4.54u w=2u
X12 E3 n8 VSS rppd l=4.54u w=2u
X13 n8 n9 VSS rppd l=4.54u w=2u
X14 n9 E VSS rppd l=4.54u w=2u
X15 VCORE VBG VSS rppd l=0.1932m w=2u
X16 VBG VSS VSS rppd l=0.1932m w=2u
C0 E VSS 1f
.ends bgr_core
