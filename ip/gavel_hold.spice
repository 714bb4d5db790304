.subckt gavel_hold CARRIER IBIAS TRIM2 TRIM1 TRIM0 CLK_OUT HOLD VDDH VDD VSS
* CLK_OUT is also the feedback clock, so the PFD's FB input sits on it.
* The kit draws mismatch in the order of the expanded netlist. The slicer
* comes first so that a sample's seed gives it the same draw here as in its
* own benches.
Xslicer CARRIER REF VDDH VDD VSS ib_slicer slicer
Xbias IBIAS ib_slicer ib_envelope ib_cp ib_vco VDD VSS bias
Xenvelope CARRIER HOLD VDDH VDD VSS ib_envelope envelope
Xpfd REF CLK_OUT HOLD UP UPB DN DNB VDD VSS pfd
Xcp UP UPB DN DNB VCTRL VDD VSS ib_cp cp
Xloop_filter VCTRL VSS loop_filter
Xvco VCTRL TRIM2 TRIM1 TRIM0 CLK_OUT VDD VSS ib_vco vco
.ends gavel_hold
