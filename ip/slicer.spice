.subckt slicer IN OUT VDDH VDD VSS IB

* BIAS MIRROR
XMbias IB IB VDDH VDDH sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; IB diode, long for matching
XMsup1 RAIL IB VDDH VDDH sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two copies give 4 uA
XMsup2 RAIL IB VDDH VDDH sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOCAL RAIL
* All hv inverters run from RAIL, which settles near two gate-source drops
* (1.2 to 1.9 V). They switch class AB from Crail while the mirror holds
* the average current. The shorted inverter keeps RAIL from rising when the
* carrier is large and the others draw less.
XCrail RAIL VSS cap_cmim w=30u l=30u                                                 ; 1.35 pF, ripple about 50 mV
XMclampn CLAMP CLAMP VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMclampp CLAMP CLAMP RAIL RAIL sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* INPUT COUPLING AND SELF-BIAS
* The replica output reaches X through a T network, so that X takes the DC
* of FB and almost none of its 12 MHz square wave. With the resistor alone
* that square wave rippled X by some tens of millivolts and advanced the
* small-amplitude edges by an amount that followed the resistor and
* capacitor corners. The timing balance is now set by the replica ratio.
* The loop's time constant, the two resistors times Cin (about 0.8 us), is
* kept short because X must follow the falling carrier in a pause. At 1.3 us
* it lagged enough to widen the UP pulses before HOLD past 1 ns at ss_cold.
XCin X IN cap_cmim w=26u l=26u                                                        ; 1 pF, about 14 times the X node load; bottom plate on IN
XRbias1 FB FBMID VSS rhigh w=0.5u l=21.5u b=4                                         ; 0.33 MOhm
XCbias FBMID VSS cap_cmim w=8.5u l=8.5u                                               ; 110 fF, an 8 MHz pole, 61 to 76 deg margin left
XRbias2 FBMID X VSS rhigh w=0.5u l=30u b=4                                            ; 0.46 MOhm

* BIAS REPLICA AND FIRST STAGE
* Both are drawn from the same NMOS unit, interleaved in common centroid
* (NMOS ABBA in two fingers each, PMOS ABA). The replica PMOS are 1.5 times
* the first-stage PMOS each, three times its width in all, so without
* carrier X sits above the first-stage trip point. This advances the rising
* edges at small amplitude by about as much as the gain stages delay them,
* and it needs no passive to hold it. Drawn, Y1 carries some 6 fF of wiring
* against the 1 fF first estimated, which delayed the 0.2 V edges by 1.4 ns;
* the third PMOS width takes that back. The units are as large as the 1 ns
* delay-shift rows need over mismatch, with the area in NMOS length because
* NMOS mismatch dominates and length, unlike width, adds no drain load on
* Y1.
XMnf1 FB X VSS VSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; NMOS finger, two make 6 um2 for matching
XMn1a Y1 X VSS VSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; same finger as XMnf1
XMn1b Y1 X VSS VSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnf2 FB X VSS VSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpf1 FB X RAIL RAIL sg13_hv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; replica PMOS, 1.5 times XMp1 for the offset
XMp1 Y1 X RAIL RAIL sg13_hv_pmos w=4u l=0.8u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; wide for the trip point
XMpf2 FB X RAIL RAIL sg13_hv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* SECOND STAGE
* Minimum width to keep the first stage load small. The second inverter
* makes the complement for the level shifter.
XMn2 Y2 Y1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMp2 Y2 Y1 RAIL RAIL sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMn3 Y3 Y2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMp3 Y3 Y2 RAIL RAIL sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* LEVEL SHIFTER
XMsha SHA Y2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u      ; overpowers the latch at ss, 1.08 V
XMshb SHB Y3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMsla SHA SHB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; weak latch
XMslb SHB SHA VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* The bare latch flips in tens of picoseconds on its few femtofarads, inside
* one time step, and Newton diverged on that flip when a slow first-stage
* edge set it off (ff, -20 C, VDDH 3.0 V). 14 fF on each node spreads the
* flip over several steps.
XCsha SHA VSS cap_cmim w=3u l=3u                                                      ; 14 fF
XCshb SHB VSS cap_cmim w=3u l=3u                                                      ; 14 fF

* OUTPUT
XMon OUT SHA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; the PFD input and wire
XMop OUT SHA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends slicer
