.subckt envelope IN HOLD VDDH VDD VSS IB

* BIAS MIRROR
* 1 uA reference in 0.25 uA stack units, long for matching, because the
* stack unit sets the threshold offset. The units are drawn apart and
* interleaved, R R T L S K L T R R, so each is its own device here.
XMPRA IB IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; four stack units
XMPRB IB IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPRC IB IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPRD IB IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS GREF IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; stack feed, one unit
XMPTA TAIL IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; comparator tail, two units for speed
XMPTB TAIL IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPLA DET IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gain stage load, two units for the HOLD edge
XMPLB DET IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* THRESHOLD STACK
* The replica gate sits I*R above the rectifier bias. The switch shorts the
* upper segment while the carrier is present, which sets the hysteresis.
* The switch is NMOS because a PMOS with its well on VDDH stays off at
* ff_hot from body effect.
* Bent resistors: l is a leg, and the legs and bends add up to the
* straight length that set each value.
XRHI GREF GMID VSS rppd w=0.5u l=35.86u b=19    ; 380k, release step, 731 um
XRLO GMID VB VSS rppd w=0.5u l=35.835u b=27     ; 532k, assert offset, 1023 um
XMSW GREF DETB GMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; a few k against 380k
XMD2 VB VB N1 VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; zero-amplitude follower, matched to XMF
* The sink units are drawn apart and interleaved with the bleed and replica
* sinks, B D R B R D B B D R B R D B.
XMD1A N1 N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sink reference, four stack units
XMD1B N1 N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1C N1 N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1D N1 N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCVB VB VSS cap_cmim w=25.8u l=25.8u   ; 1 pF, keeps carrier feedthrough off the bias

* START-UP
* The supply ramp lifts KICK through XCK, and XMKD drains it once N1
* carries stack current, so START ends about 0.2 us after the stack is up.
* While START is high, XRK feeds VB and XMKM sinks 32 stack units from it,
* which settles VB near its operating point at 33 times the stack current,
* and XMKA ties A to VB. The carrier rings up 0.8 us after the ramp, and
* 0.25 uA alone took over 5 us to charge XCVB and XCC.
XCK VDDH KICK cap_cmim w=6u l=6u   ; 54 fF
XMKD KICK N1 VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; eight stack units
XMKP1 KICKB KICK VDDH VDDH sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN1 KICKB KICK VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP2 START KICKB VDDH VDDH sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN2 START KICKB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRK VDDH BOOST VSS rhigh w=0.5u l=22.99u b=3   ; 256k, 8 uA at tt, 94 um
XMKG BOOST START VB VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKE VB START SINK VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKM SINK N1 VSS VSS sg13_hv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u   ; 32 stack units
XMKA A START VB VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries the coil ramp current into VB

* START HOLD
* XMKH holds DET high, and so HOLD set, while START is on and for about
* 0.3 us after, while one stack unit charges TIMER. START ends before GREF,
* fed by 0.25 uA alone, and the comparator mirror have caught up with the
* boosted VB, and releasing DET with START dropped HOLD for up to 0.2 us
* with no carrier. The hold time follows the stack current, as does the
* settling it covers.
XMKH DET TIMER VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKT TIMER IB VDDH VDDH sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; one stack unit
XMKZ TIMER START VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKT TIMER VSS cap_cmim w=4u l=4u   ; 24 fF, the drop came back at ff_hot below about 10 fF

* INPUT COUPLING
XCC A IN cap_cmim w=25.8u l=25.8u   ; 1 pF, small against the 176 pF tank; top plate on A, off the substrate
XRB A VB VSS rppd w=0.5u l=34.26u b=21     ; 400k, corner far below the carrier, 769 um

* RECTIFIER AND HOLD
* XMF in two halves either side of XMD2, for a common centroid
XMFA VDDH A PEAK VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; matched to XMD2 and XMR
XMFB VDDH A PEAK VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMBA PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; bleed, six stack units
XMBB PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBC PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBD PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBE PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBF PEAK N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 PEAK VSS cap_cmim w=8u l=8u   ; 96 fF

* Keep C1 small: the mean droop between carrier peaks, I*T/2C, is then about
* a fifth of the threshold and falls in the corners where I*R rises (rppd and
* cmim move together there), so slow with hot stays inside the release window.
* The large sawtooth needs two RC sections to keep the ripple off the compare.
* Keep both sections' capacitors small: the drawn HN wiring alone is about
* 11 to 14 fF, and with 14 fF more there and 38 fF on FILTER the filter
* delayed HOLD to 0.33 us after the crossing at ss_cold.
XR2 PEAK FILTER VSS rhigh w=0.5u l=31.53u b=7   ; 700k, 257 um
XC3 FILTER VSS cap_cmim w=3.5u l=3.5u     ; 19 fF
XR3 FILTER HN VSS rhigh w=0.5u l=31.53u b=7   ; 700k
XC2 HN VSS cap_cmim w=2u l=2u             ; 6 fF, with the HN wiring and the pair gates

* REPLICA FOLLOWER
XMR VDDH GREF RTAP VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; matched to XMF
XMRSA RTAP N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; replica sink
XMRSB RTAP N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSC RTAP N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSD RTAP N1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPARATOR
* pair 6/1.5 and mirror 8/4 per side, each in four, for low offset, drawn
* A B B A in halves of two fingers
XM1A DIODE HN TAIL TAIL sg13_hv_pmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM1B DIODE HN TAIL TAIL sg13_hv_pmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM2A CMP RTAP TAIL TAIL sg13_hv_pmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM2B CMP RTAP TAIL TAIL sg13_hv_pmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMN1A DIODE DIODE VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; long, low offset
XMN1B DIODE DIODE VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2A CMP DIODE VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2B CMP DIODE VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* GAIN STAGE AND INVERTER
XMCS DET CMP VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small gate on the slow node
XMIP DETB DET VDDH VDDH sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; near minimum, two small gates to drive
XMIN DETB DET VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL SHIFTER TO VDD
* Cascodes with their gates on VDD keep the VDDH edges of DET and DETB off
* the lv drains, which they coupled above VDD. The long pull-ups and the
* latch capacitors make both latch nodes settle over several ns. Settling
* faster than the 1 ns bench step, LSA rang 12 mV above VDD in the gear
* integration.
XMLA DOWNA DET VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLB DOWNB DETB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCA LSA VDD DOWNA VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB LSB VDD DOWNB VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA LSA LSB VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, so the hv pull-down wins
XMPB LSB LSA VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The drawn cascode source couples about 0.3 fF into each latch node, which
* lifted LSB 0.11 mV above VDD at ss_cold on 24 fF.
XCLSA LSA VSS cap_cmim w=5u l=5u   ; 38 fF
XCLSB LSB VSS cap_cmim w=5u l=5u   ; 38 fF, as slow as LSA without the pin load

* OUTPUT LATCH
* An inverter lifts its output above VDD through its own gate-drain
* capacitance whenever its input rises while the output is high. Here each
* pull-down switch sits under a cascode gated by VDD, and each pull-up gate
* rises only after its own node has fallen, so HOLD and HOLDB are driven in
* both states and no edge couples either above VDD.
* HOLD's side is strong against the PFD's kick, and HOLDB's side is weak so
* that HOLDB sets the pace of every flip: it falls over about 5 ns and rises
* over about 30 ns, and HOLD follows its gate in about 1 ns. With both
* sides strong the latch flipped in 0.2 to 0.3 ns, and Newton lost that
* edge in some mismatch draws.
* XMOSH holds HOLD low until HOLDB has fallen. Without it HOLD floated
* while LSA had fallen and HOLDB had not, HOLDB's fall pulled it 12 mV
* below ground, and a whole-circuit run stopped there at a REF edge.
XMOSA MIDA LSA VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; the stack overpowers the pull-up
XMOSH MIDA HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; with XMOPA, an inverter of HOLDB
XMOSB MIDB LSB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; weak, small gate against LSB's fast fall
XMOCA HOLD VDD MIDA VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Keep XMOCB short. A long cascode drew its channel charge from the weakly
* held HOLDB as it turned on and lifted HOLDB 1 mV above VDD.
XMOCB HOLDB VDD MIDB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOPA HOLD HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 1k when high at tt
XMOPB HOLDB HOLD VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; weak, loses to XMOSB at every corner
XCHA HOLD VSS cap_cmim w=4u l=4u    ; 24 fF, for the kick
XCHB HOLDB VSS cap_cmim w=4u l=4u   ; 24 fF, sets the HOLDB edges with the weak side

.ends envelope
