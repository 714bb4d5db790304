.subckt cp UP UPB DN DNB OUT VDD VSS IB
* The thick-oxide cascodes are the switches: their gates move between the
* cascode bias and the rail. Off, the source devices pull np2 to VDD and nn2
* to VSS, so no node floats in tristate and nothing drifts into OUT after a
* pulse. Thin-oxide cascodes leak nanoamps into OUT with Vgs at zero.

* UP BIAS (IB sinks 5 uA)
XpsrcA np2a VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XpcasA VBP IB np2a VDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRp VBP IB VSS rhigh w=0.5u l=13u

* DOWN BIAS, mirrored from the up replica
XpsrcC np2c VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XpcasC VCN IB np2c VDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRn VCN VBN VSS rhigh w=0.5u l=13u
XncasC VBN VCN nn2c VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XnsrcC nn2c VBN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP STACK
Xpsrc np2 VBP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpcas OUT GP np2 VDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; wide for headroom at ss_cold

* UP CASCODE GATE
Xgpn GP UP IB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xgpp GP UPB IB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xgpoff GP UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DOWN STACK
Xncas OUT GN nn2 VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnsrc nn2 VBN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DOWN CASCODE GATE
Xgnn GN DN VCN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xgnp GN DNB VCN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xgnoff GN DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS DECOUPLING
* Every edge moves the cascode gate charge through IB or VCN. With 150 fF
* here a 1 ns pulse lost a quarter of its charge at ss_cold, so each bias
* node carries 1.35 pF.
XCib IB VDD cap_cmim w=30u l=30u
XCcn VCN VSS cap_cmim w=30u l=30u

* WIRE ESTIMATES
Cw1 OUT VSS 5f
Cw2 VBP VSS 3f
Cw3 VBN VSS 3f
Cw4 IB VSS 5f
Cw5 VCN VSS 5f
Cw6 GP VSS 2f
Cw7 GN VSS 2f
.ends cp
