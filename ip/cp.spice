.subckt cp UP UPB DN DNB OUT VDD VSS IB
* The thick-oxide cascodes are the switches: their gates move between the
* cascode bias and the rail. Off, the source devices pull np2 to VDD and nn2
* to VSS, so no node floats in tristate and nothing drifts into OUT after a
* pulse. Thin-oxide cascodes leak nanoamps into OUT with Vgs at zero.
*
* The lv sources run in weak inversion with their drains at 0.1 to 0.2 V, in
* saturation at every corner; in triode their current followed the 5 mV
* threshold spread of the hv cascodes. Each source is four unit devices and
* each cascode two, so that the layout interdigitates them.

* UP BIAS (IB sinks 5 uA)
XpsrcA1 np2a VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 6u/6u units, WL 144 um2 a source
XpsrcA2 np2a VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpsrcA3 np2a VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpsrcA4 np2a VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpcasA1 VBP IB np2a VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 20u: Vsg leaves IB 0.15 V at ss_cold; wider leaks at ff_hot
XpcasA2 VBP IB np2a VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRp VBP IB VSS rppd w=0.5u l=23.5u b=5  ; rppd for its flat temperature coefficient; sets the source drain at 0.12 to 0.19 V

* DOWN BIAS, mirrored from the up replica
XpsrcC1 np2c VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpsrcC2 np2c VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpsrcC3 np2c VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpsrcC4 np2c VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XpcasC1 VCN IB np2c VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XpcasC2 VCN IB np2c VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRn VCN VBN VSS rppd w=0.5u l=25.6u b=7  ; the longest that keeps pcasC saturated at ss_cold
XncasC1 VBN VCN nn2c VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 20u: low Vgs leaves nn2 at 0.11 V at ss_cold
XncasC2 VBN VCN nn2c VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XnsrcC1 nn2c VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; 7u/14u units, WL 392 um2 a sink; W/L 2 keeps VBN above nn2c at ff_hot
XnsrcC2 nn2c VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XnsrcC3 nn2c VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XnsrcC4 nn2c VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* UP STACK
Xpsrc1 np2 VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpsrc2 np2 VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpsrc3 np2 VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpsrc4 np2 VBP VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpcas1 OUT GP np2 VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpcas2 OUT GP np2 VDD sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* UP CASCODE GATE
Xgpn GP UP IB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5u: GP swings to IB, 0.9 V below VDD, faster than GN rises to VCN; slowed to match DN
Xgpp GP UPB IB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xgpoff GP UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DOWN STACK
Xncas1 OUT GN nn2 VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xncas2 OUT GN nn2 VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xnsrc1 nn2 VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u
Xnsrc2 nn2 VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u
Xnsrc3 nn2 VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u
Xnsrc4 nn2 VBN VSS VSS sg13_lv_nmos w=7u l=14u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* DOWN CASCODE GATE
Xgnn GN DN VCN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4u: GN rises to VCN through a gate drive of 0.25 to 0.8 V only
Xgnp GN DNB VCN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgnoff GN DNB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS DECOUPLING
* Every edge moves the cascode gate charge through IB or VCN. With 150 fF
* here a 1 ns pulse lost a quarter of its charge at ss_cold, so each bias
* node carries 1.35 pF.
XCib IB VDD cap_cmim w=30u l=30u
XCcn VCN VSS cap_cmim w=30u l=30u
.ends cp
