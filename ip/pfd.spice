.subckt pfd REF FB HOLD UP UPB DN DNB VDD VSS
* Both registers share one reset net, RST = (UP and DN) or not released.
* released falls with HOLD at once but rises only on a falling REF edge, so
* the first rising REF edge after a pause always meets registers out of reset.

* REGISTERS
Xup REF RST qup qupb ref_late VDD VSS pfd_register
Xdn FB RST qdn qdnb fb_late VDD VSS pfd_register

* OUTPUT DRIVERS
* Driven from Q, which stays low in reset; QB dips in every set window.
Xoupb UPB qup VDD VSS pfd_driver
Xoup UP UPB VDD VSS pfd_driver
Xodnb DNB qdn VDD VSS pfd_driver
Xodn DN DNB VDD VSS pfd_driver

* HOLD RETIMING
* released = not(HOLD + hold_reset.(REF + ref_late)): it rises in the window
* after a falling REF edge in which REF and ref_late are both low.
Xrn1 released HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrn2 released hold_reset rn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrn3 rn REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; small, so REF sees a load close to FB's
Xrn4 rn ref_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrp1 rp1 HOLD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; three in series on the release path
Xrp2 released hold_reset rp1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrp3 rp2 REF rp1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrp4 released ref_late rp2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhr hold_reset released VDD VSS pfd_inv

* RESET NET, OAI21
Xsn1 RST qupb sn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn2 RST qdnb sn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn3 sn released VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsp1 sp qdnb VDD VDD sg13_lv_pmos w=1u l=0.33u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long: the slow rise is the reset delay
Xsp2 RST qupb sp VDD sg13_lv_pmos w=1u l=0.33u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsp3 RST released VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; HOLD takes the short path

* WIRE ESTIMATES
Cw1 RST VSS 4f
Cw2 REF VSS 2f
Cw3 FB VSS 2f
.ends pfd

.subckt pfd_inv Y A VDD VSS
Xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_inv

* Twice the unit inverter: a sharp UPB and DNB keep UP and DN within 0.1 ns
* of them at every corner.
.subckt pfd_driver Y A VDD VSS
Xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_driver

* Pulsed register with D high and asynchronous reset. C and LATE are both
* high for a short window after each rising C edge, which sets the latch
* QB = not(C.LATE + Q), Q = not(R + QB). LATE = not(C + Q), so the window
* closes as soon as Q is set, and LATE cannot rise again while C stays high:
* a reset that ends inside the window cannot set the register a second time.
.subckt pfd_register C R Q QB LATE VDD VSS
* window, NOR2
Xln1 LATE C VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; slow: the window outlasts the set at every corner
Xln2 LATE Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlp1 lp Q VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; slow rise gives the HOLD release its window
Xlp2 LATE C lp VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* set, AOI21
Xan1 QB C an VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xan2 an LATE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xan3 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xap1 ap Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xap2 QB C ap VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xap3 QB LATE ap VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output, NOR2
Xon1 Q R VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xon2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xop1 op R VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series
Xop2 Q QB op VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pfd_register
