.subckt vco CTRL TRIM2 TRIM1 TRIM0 OUT VDD VSS IB

* BIAS FROM IB
XMPB IB IB VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; 5 uA diode, 1 uA per 2 um
XMPR G2 IB VDD VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 1.5 uA into the replica stack
XMPN NB IB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; 2 uA into the NMOS bias diode
XMNB NB NB VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; NMOS bias diode
XMNF PD NB VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 1.25 uA floor, keeps f(0) above 3 MHz at ff_hot
XMNT TAIL NB VSS VSS sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.7u pd=24.7u  ; 6 uA comparator tail

* REPLICA VGS
* The stack puts 2 Vgs on G2, so M2 drives one Vgs across R2 and adds Vgs/R2
* to the input current. The threshold of M1 then cancels to first order. R2 is
* 1.4 times R1 because body effect scales the threshold term of M1 by 1/n.
XM4A N4 N4 VSS VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; replica of M1
XM4B N4 N4 VSS VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XM3A G2 G2 N4 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; level shift, matches M2
XM3B G2 G2 N4 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XM2A PD G2 S2 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; replica follower
XM2B PD G2 S2 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XR2A S2 R2M VSS rppd w=0.5u l=118u  ; 1.4 R1, the body-effect slope factor of M1
XR2B R2M VSS VSS rppd w=0.5u l=118u

* VOLTAGE TO CURRENT
* M1 is wide and long for a low Vgs in weak inversion, yet small enough in
* area to keep gate leakage on CTRL in the tens of pA at ff_hot.
XM1A PD CTRL S1 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; input
XM1B PD CTRL S1 VSS sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XR1A S1 R1M VSS rppd w=0.5u l=84u  ; degeneration, sets Kvco
XR1B R1M VSS VSS rppd w=0.5u l=84u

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

* RAMP AND RESET
XCR RAMP VSS cap_cmim w=17u l=17u  ; 434 fF, 24 MHz ramp at about 6 uA
XMR RAMP RST VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u  ; discharges the ramp within the pulse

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
XMCA CO RAMP TAIL VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.7u pd=6.7u  ; input pair
XMCB CD VREF TAIL VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.7u pd=6.7u
XMLA CD CD VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.7u pd=3.7u  ; mirror load
XMLB CO CD VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.7u pd=3.7u

* PULSE
* A NOR latch is set by the comparator and cleared by its own output through
* two slow inverters, so RST is a fixed pulse. Three stages square up CO
* first, so the latch never sees a slow set edge.
* The loop has a stable DC balance point with the ramp at the threshold and the
* switch half on, and a plain operating point parks it there. Testbenches must
* start RAMP from 0 V with .ic (v(<instance>.ramp)=0). With RAMP at 0 the
* latch and the toggle flop settle to full logic levels.
XMI1P CMPA CO VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three stages square up CO
XMI1N CMPA CO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P CMPB CMPA VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2N CMPB CMPA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI3P CMP CMPB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N CMP CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1P SA CMP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; SETB = NOR(CMP, RST)
XMS2P SETB RST SA VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1N SETB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2N SETB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1P SB SETB VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; RST = NOR(SETB, DLY)
XMR2P RST DLY SB VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMR1N RST SETB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2N RST DLY VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1P DLB RST VDD VDD sg13_lv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulse width, slow on purpose
XMD1N DLB RST VSS VSS sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2P DLY DLB VDD VDD sg13_lv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2N DLY DLB VSS VSS sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TOGGLE FLOP
* True single-phase divider clocked by RST. It holds no cross-coupled pair, so
* the operating point cannot park it in a metastable state.
XMT1P TA Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT2P X RST TA VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT1N X Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMT3P Y RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT2N Y X TB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT3N TB RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT4P Q Y VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT4N Q RST TC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT5N TC Y VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* OUTPUT BUFFER
XMB1P QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u  ; light load on the dynamic node
XMB1N QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMB2P OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; drives about 30 fF
XMB2N OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* WIRE ESTIMATES
CwIB IB VSS 10f  ; bias route from the bias block
CwG2 G2 VSS 2f
CwNB NB VSS 2f
CwRAMP RAMP VSS 5f
CwPD PD VSS 3f
CwCO CO VSS 2f
CwRST RST VSS 3f
CwCMP CMP VSS 2f
CwSETB SETB VSS 2f
CwDLY DLY VSS 1f
CwQ Q VSS 2f
CwOUT OUT VSS 5f

.ends vco
