# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the design. Figures are from the schematic.

## Charge pump

- **Tristate leakage 18 times its budget.** With thin-oxide switches (L 0.3 um) the pump leaked 3.6 nA into VCTRL at ff_hot against 0.2 nA. The off switch passes subthreshold current through its stacked source device. The switches are now thick-oxide devices, which brought the leakage to 0.09 nA at ff_hot (tune bench).

## Slicer

- **Slow first stage.** The 5 MOhm bias resistor hung on the first inverter output put about 80 fF on it. A half-size copy of the first inverter now drives the resistor.
- **Delay shift 2.3 ns from 1.5 V to 0.2 V peak.** At small amplitude the first stage starts every edge from its rail. The first-stage load was cut to the minimum and the bias loop time constant (Rbias times Cin) set to 0.8 us, so that the loop advances small-amplitude edges by about what the gain stages delay them.
- **Local rail collapse.** Low-gain stages with shorted-inverter loads drew heavy current at large swing and pulled the internal rail from 1.3 to 0.76 V. Plain inverters were restored.
- **Wider temperature spread.** Removing the rail clamp and raising the mirror to 5 uA gave 1.33 ns shift at ff and -20 C. Both changes were reverted.

## Envelope detector

- **HOLD too late from 1.5 V.** The peak node fell at 0.44 V/us instead of 1.1 V/us because the filter capacitor shared the bleed, so HOLD came at 0.1 V peak. The filter capacitor is now small, behind a 700 kOhm rhigh, and the bleed is six units.
- **Assert at 0.38 V at ff_hot.** The hysteresis switch was an hv PMOS with its well on VDDH, and body effect held it off. It is now an hv NMOS driven from the inverted comparator output.
- **Threshold sigma 13 mV.** A one-unit PMOS mirror feeding the offset string set the offset. The mirror units were lengthened to 2/8 and the sinks to 2/4, and the comparator mirror doubled, which gave about 9 mV.
- **Assert delay 0.19 us at ss_cold, slow comparator.** The tail current was doubled to 0.5 uA, which gives 0.23 us.
- **Release above 0.50 V at ss and 85 C (0.506 V), outside the CI corners.** The threshold offset is I times R and follows the rppd corner, while the follower term follows temperature. The two cancel only when slow goes with cold. This case is still open, see the pending list.

## Benches

- `pi` is not defined in ngspice `.param` expressions and `**` is not an operator there. The coil model uses a numeric 2 pi.
- In the ngspice control language `<` and `>` are redirections. Comparisons use `lt` and `gt`.
- With a 2 ns time step the gear method damps the Q = 30 tank (0.55 V instead of 0.59 V and a 0.765 us ring-down). Every bench that includes the coil limits the step to 1 ns or less.
