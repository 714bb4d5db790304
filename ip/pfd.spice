.subckt pfd REF FB HOLD UP UPB DN DNB VDD VSS
* Both registers share one reset net, RST = (UP and DN) or HOLDR. HOLDR sets
* with HOLD at once but releases only on a falling REF edge, so the first
* rising REF edge after a pause always meets registers out of reset.

* INPUT BUFFERS
Xiref refb REF VDD VSS pfd_inv
Xifb fbb FB VDD VSS pfd_inv
Xiref2 refc refb VDD VSS pfd_inv
Xifb2 fbc fbb VDD VSS pfd_inv

* REGISTERS (D tied high)
Xup refc refb RST qup qupb VDD VSS pfd_flop
Xdn fbc fbb RST qdn qdnb VDD VSS pfd_flop

* OUTPUT DRIVERS
Xoupb UPB qup VDD VSS pfd_inv
Xoup UP qupb VDD VSS pfd_inv
Xodnb DNB qdn VDD VSS pfd_inv
Xodn DN qdnb VDD VSS pfd_inv

* HOLD RETIMING
* A D-high register clocked on falling REF and cleared by HOLD: its output
* rises at the first falling REF edge after HOLD drops.
Xrt refb refc HOLD qrel qrelb VDD VSS pfd_flop

* RESET NET
Xand both UPB DNB VDD VSS pfd_nor2
Xor rstb both qrel_n VDD VSS pfd_nor2
Xqn qrel_n qrel VDD VSS pfd_inv
Xrst RST rstb VDD VSS pfd_inv

* WIRE ESTIMATES
Cw1 RST VSS 4f
Cw2 refc VSS 2f
Cw3 fbc VSS 2f
.ends pfd

.subckt pfd_inv Y A VDD VSS
Xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_inv

.subckt pfd_nor2 Y A B VDD VSS
Xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpa m A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series
Xpb Y B m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_nor2

* Positive-edge register with D high and asynchronous reset:
*   master  M = not(R + C.Mb)            transparent while C is low
*   slave   Q = not(R + C.Mb + Cb.Qb)    transparent while C is high
.subckt pfd_flop C CB R Q QB VDD VSS
* master, AOI21
Xmn1 M R VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmn2 M C mn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmn3 mn MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1 mp R VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmp2 M C mp VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmp3 M MB mp VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmi MB M VDD VSS pfd_inv
* slave, AOI221
Xsn1 Q R VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn2 Q C sn1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn3 sn1 MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn4 Q CB sn2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn5 sn2 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsp1 sp1 R VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three in series
Xsp2 sp2 C sp1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xsp3 sp2 MB sp1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xsp4 Q CB sp2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xsp5 Q QB sp2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xsi QB Q VDD VSS pfd_inv
.ends pfd_flop
