.subckt vco CTRL TRIM2 TRIM1 TRIM0 OUT VDD VSS IB

* BIAS FROM IB
XMPB IB IB VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; 5 uA diode, 1 uA per 2 um
XMPR G2 IB VDD VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 1.5 uA into the replica stack
XMPN NB IB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 2 uA into the NMOS bias diode
XMNB NB NB VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; NMOS bias diode
XMNF PD NB VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 0.75 uA floor, keeps f(0) above 3 MHz at every corner
XMNT TAIL NB VSS VSS sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u  ; comparator tail, about 20 uA for a short delay on the slow ramp

* REPLICA VGS
* The stack puts 2 Vgs on G2, so M2 drives one Vgs across R2 and adds Vgs/R2
* to the input current, which cancels the threshold of M1 to first order.
* R2 is 1.06 times R1, shorter than the 1.4 that the body effect of M1 asks
* for, so the replica adds more current than the threshold takes away. That
* current falls with temperature and offsets the rise of M1's current near
* 0.30 V, where M1 is in weak inversion, which holds the low end at 85 C with
* fast passives inside the tuning window.
XM4A N4 N4 VSS VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; replica of M1
XM4B N4 N4 VSS VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XM3A G2 G2 N4 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; level shift, matches M2
XM3B G2 G2 N4 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XM2A PD G2 S2 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; replica follower
XM2B PD G2 S2 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* Each half is drawn as four straight segments that interleave with those of R1.
XR2A1 S2 R2A1 VSS rppd w=0.5u l=22u  ; 1.06 R1
XR2A2 R2A1 R2A2 VSS rppd w=0.5u l=22u
XR2A3 R2A2 R2A3 VSS rppd w=0.5u l=22u
XR2A4 R2A3 R2M VSS rppd w=0.5u l=22u
XR2B1 R2M R2B1 VSS rppd w=0.5u l=22u
XR2B2 R2B1 R2B2 VSS rppd w=0.5u l=22u
XR2B3 R2B2 R2B3 VSS rppd w=0.5u l=22u
XR2B4 R2B3 VSS VSS rppd w=0.5u l=22u

* VOLTAGE TO CURRENT
* M1 is wide and long for a low Vgs in weak inversion, yet small enough in
* area to keep gate leakage on CTRL in the tens of pA at ff_hot.
XM1A PD CTRL S1 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; input
XM1B PD CTRL S1 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* Each half is drawn as three straight segments between those of R2.
XR1A1 S1 R1A1 VSS rppd w=0.5u l=27.75u  ; degeneration, sets Kvco
XR1A2 R1A1 R1A2 VSS rppd w=0.5u l=27.75u
XR1A3 R1A2 R1M VSS rppd w=0.5u l=27.75u
XR1B1 R1M R1B1 VSS rppd w=0.5u l=27.75u
XR1B2 R1B1 R1B2 VSS rppd w=0.5u l=27.75u
XR1B3 R1B2 VSS VSS rppd w=0.5u l=27.75u

* MIRROR AND TRIM
XMD1 PD PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; input diode, 4 units
XMD2 PD PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMD3 PD PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMD4 PD PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMO1 RAMP PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; base leg, 3 units
XMO2 RAMP PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMO3 RAMP PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMT2 LEG2 PD VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; 4 LSB, one unit
XMT1 LEG1 PD VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 2 LSB
XMT0 LEG0 PD VDD VDD sg13_lv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.7u pd=5.7u  ; 1 LSB, 6.25%
XMS2 RAMP TRIMB2 LEG2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; trim switches
XMS1 RAMP TRIMB1 LEG1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMS0 RAMP TRIMB0 LEG0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMIP2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; trim inverters
XMIN2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMIP1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMIN1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMIP0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMIN0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* RAMP
XCR RAMP VSS cap_cmim w=16u l=16u  ; 385 fF, about 420 fF with the extracted RAMP wiring and comparator gate

* THRESHOLD
* The threshold is a fixed fraction of VDD (4/9). At the slow corner the lower
* supply offsets part of the higher RC product, which keeps Kvco in its window.
XRT1 VDD RT1 VSS rhigh w=0.5u l=20u  ; 5 units over 4, about 2.5 uA
XRT2 RT1 RT2 VSS rhigh w=0.5u l=20u
XRT3 RT2 RT3 VSS rhigh w=0.5u l=20u
XRT4 RT3 RT4 VSS rhigh w=0.5u l=20u
XRT5 RT4 VREF VSS rhigh w=0.5u l=20u
XRB1 VREF RB1 VSS rhigh w=0.5u l=20u
XRB2 RB1 RB2 VSS rhigh w=0.5u l=20u
XRB3 RB2 RB3 VSS rhigh w=0.5u l=20u
XRB4 RB3 VSS VSS rhigh w=0.5u l=20u
XCREF VREF VSS cap_cmim w=10u l=10u  ; holds VREF against comparator kickback

* COMPARATOR
* The input pair is wide for a low Vgs, so the tail keeps about 0.11 V at
* ss_cold with VREF near 0.48 V, at the edge of saturation.
XMCA CO RAMP TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u  ; input pair, two fingers round a shared drain
XMCB CD VREF TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XMLA CD CD VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; mirror load, small for a light CO
XMLB CO CD VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* HYSTERESIS
* RSTB falls as the comparator fires and kicks VREF down by about 17 mV
* through CH, which holds the comparator fired while the ramp empties. The
* positive feedback exists only in transients, so the operating point still
* converges, but the balance point with the ramp at the threshold is
* unstable. RSTB returns the same charge at the end of the pulse, so the next
* crossing sees VREF at rest.
XCH VREF RSTB cap_cmim w=1.2u l=1.2u  ; 2.3 fF against 150 fF on VREF

* PULSE TIMER
* CO low charges T at once. When the comparator releases, T runs down at a
* fixed current into CT, so the reset pulse lasts as long as the comparator
* stays fired plus a fixed time. A ramp that is still above the threshold
* keeps the switch on, and there is no latch to park.
XMTP T CO VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMTW T CO TS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMTS TS NB VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; about 5 uA run-down current
XCT T VSS cap_cmim w=2.1u l=2.1u  ; 7 fF, with the run-down current and the RSTB driver sets about 2 ns of pulse

* RESET DRIVE
XMRBP RSTB T VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; long channels for defined edges, sized for the flop gates on RSTB
XMRBN RSTB T VSS VSS sg13_lv_nmos w=0.6u l=0.3u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMRP RST RSTB VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMRN RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMR RAMP RST VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u  ; about 0.3 ns time constant at ss_cold, empties the ramp within the pulse

* TOGGLE FLOP
* Static master-slave flop clocked by RST and RSTB. Each storage node is held
* through a gate by an inverter that is always on, so no node floats, not
* even inside a keeper. Long channels give every node a few femtofarads of
* gate load and edges of 0.2 to 0.4 ns, so each event spans several time
* steps. QB feeds back as D, so Q toggles on each RST rise.
* The flop takes the reset drive's two phases directly, with no local clock
* pair, so each VCO event has two fewer sequential edges to integrate.

* master, open while RST is low
XMG1N QB RSTB M VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG1P QB RST M VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP MB M VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMN MB M VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP MF MB VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak feedback
XMFN MF MB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK1N MF RST M VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK1P MF RSTB M VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slave, open while RST is high
XMG2N MB RST S VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2P MB RSTB S VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP Q S VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN Q S VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSFP SF Q VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak feedback
XMSFN SF Q VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2N SF RSTB S VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK2P SF RST S VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFER
XMB1P QB Q VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; also drives D
XMB1N QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2P OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives about 30 fF
XMB2N OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vco
