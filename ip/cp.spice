.subckt cp UP UPB DN DNB OUT VDD VSS IB
* Source-switched, cascoded pump. The switches sit at the supply end, so
* their channel charge lands on the internal nodes and the cascodes keep it
* off OUT. The switches are thick-oxide devices because thin-oxide ones at
* L 0.3u leaked 3.6 nA into VCTRL at ff_hot, eighteen times the budget.

* UP BIAS (IB sinks 5 uA)
XpswA np1a VSS VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XpsrcA np2a VBP np1a VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XpcasA VBP IB np2a VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRp VBP IB VSS rhigh w=0.5u l=11u

* DOWN BIAS, mirrored from the up replica
XpswC np1c VSS VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XpsrcC np2c VBP np1c VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XpcasC VCN IB np2c VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRn VCN VBN VSS rhigh w=0.5u l=11u
XncasC VBN VCN nn2c VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XnsrcC nn2c VBN nn1c VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XnswC nn1c VDD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UP STACK (replica sizes)
Xpsw np1 UPB VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpdum np1 UP np1 VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half-width charge cancel
Xpsrc np2 VBP np1 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpcas OUT IB np2 VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DOWN STACK (replica sizes)
Xncas OUT VCN nn2 VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnsrc nn2 VBN nn1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnsw nn1 DN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xndum nn1 DNB nn1 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half-width charge cancel

* WIRE ESTIMATES
Cw1 OUT VSS 5f
Cw2 VBP VSS 3f
Cw3 VBN VSS 3f
Cw4 IB VSS 3f
Cw5 VCN VSS 3f
.ends cp
