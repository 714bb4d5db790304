.subckt bias IBIAS IB_SLICER IB_ENVELOPE IB_CP IB_VCO VDD VSS
* Unit device W 1u L 4u carries 1 uA. Long L keeps the lambda error of the
* outputs under 2% for drains within 0.3 V of the diode.

* REFERENCE DIODE (5 units)
Xd IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u   ; five units

* CHARGE PUMP 5 uA
Xc IB_CP IBIAS VSS VSS sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u   ; five units

* VCO 5 uA
Xv IB_VCO IBIAS VSS VSS sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u   ; five units

* SLICER 2 uA
* The slicer and envelope pins sit near VDDH, so an hv cascode with its gate
* on VDD takes the voltage off the lv mirror devices.
Xs ns IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u   ; two units
Xsc IB_SLICER VDD ns VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ENVELOPE 1 uA
Xe1 ne IBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xec IB_ENVELOPE VDD ne VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
Cw1 IBIAS VSS 10f
Cw2 ns VSS 2f
Cw3 ne VSS 2f
.ends bias
