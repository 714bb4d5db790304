* Lumped coil model for the 12 MHz link: parallel RLC at Q = 30, centred at
* VDDH/2, driven by a gated sine current with 1 ns edges on its envelope,
* and the bench diode clamp to both rails.
* Parameters: amp (steady peak, V), ton (carrier start), poff (pause start),
* plen (pause length), cin (IP input load, subtracted from the tank C so the
* ring-down frequency stays on the carrier).

.param fc=12e6 lcoil=1u qcoil=30 wc={6.283185307179586*fc}
.param rcoil={qcoil*wc*lcoil}
.param ccoil={1/(wc*wc*lcoil) - cin}

.subckt coil TANK VDDH VSS
Emid mid VSS VDDH VSS 0.5
Lc TANK mid {lcoil}
Rc TANK mid {rcoil}
Cc TANK mid {ccoil}
Vgate gate VSS PWL(0 0 {ton} 0 {ton+1n} 1 {poff} 1 {poff+1n} 0 {poff+plen} 0 {poff+plen+1n} 1)
Bdrive mid TANK I = v(gate)*{amp/rcoil}*sin(2*pi*{fc}*(time-{ton}))
Dhi TANK VDDH dclamp
Dlo VSS TANK dclamp
.model dclamp D(IS=1e-14 N=1 RS=10)
.ends coil
