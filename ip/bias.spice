.subckt bias IBIAS IB_SLICER IB_ENVELOPE IB_CP IB_VCO VDD VSS
* Unit device W 1u L 4u carries 1 uA. Long L keeps the lambda error of the
* outputs under 2% for drains within 0.3 V of the diode.

* REFERENCE DIODE (5 units)
Xd1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd5 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CHARGE PUMP 5 uA
Xc1 IB_CP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2 IB_CP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc3 IB_CP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc4 IB_CP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc5 IB_CP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCO 5 uA
Xv1 IB_VCO IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xv2 IB_VCO IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xv3 IB_VCO IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xv4 IB_VCO IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xv5 IB_VCO IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SLICER 2 uA
* The slicer and envelope pins sit near VDDH, so an hv cascode with its gate
* on VDD takes the voltage off the lv mirror devices.
Xs1 ns IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2 ns IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsc IB_SLICER VDD ns VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ENVELOPE 1 uA
Xe1 ne IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xec IB_ENVELOPE VDD ne VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
Cw1 IBIAS VSS 10f
Cw2 ns VSS 2f
Cw3 ne VSS 2f
.ends bias
