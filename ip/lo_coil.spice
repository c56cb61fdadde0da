* lo_coil: lumped off-core spiral with n+-diffusion patterned ground shield
* hand-written
*
* Topology of Fig. 4(a) of "Q-Enhancement of Spiral Inductor with
* N+-Diffusion Patterned Ground Shields"; default values are the NPG row of
* its Table 1. The substrate side of each port network returns to SUB.

.subckt lo_coil P1 P2 SUB l=4.81n rs=6.10 ccp=37.1f cox=0.377p rsb=520 csb=32.5f

* series branch
L1 P1 NS {l}
R1 NS P2 {rs}
C1 P1 P2 {ccp}

* port 1 to substrate
C2 P1 NX1 {cox}
R2 NX1 SUB {rsb}
C3 NX1 SUB {csb}

* port 2 to substrate
C4 P2 NX2 {cox}
R3 NX2 SUB {rsb}
C5 NX2 SUB {csb}

.ends lo_coil

* other rows of Table 1, for the shield study

.subckt lo_coil_bare P1 P2 SUB
X1 P1 P2 SUB lo_coil l=4.80n rs=6.32 ccp=37.3f cox=0.361p rsb=622 csb=26.7f
.ends lo_coil_bare

.subckt lo_coil_ppg P1 P2 SUB
X1 P1 P2 SUB lo_coil l=4.66n rs=6.40 ccp=37.9f cox=0.629p rsb=483 csb=490f
.ends lo_coil_ppg

.subckt lo_coil_mpg P1 P2 SUB
X1 P1 P2 SUB lo_coil l=4.36n rs=6.01 ccp=35.5f cox=4.124p rsb=418 csb=669f
.ends lo_coil_mpg
