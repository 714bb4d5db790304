loop filter: R1, C1 and C2 from its admittance
* The admittance at 1 kHz gives C1 + C2, and at 100 MHz, far above the
* zero, 1/R1 + j w C2.
Vac out 0 DC 0 AC 1
Xlf out 0 loop_filter
.control
set num_threads=1
ac dec 1 1k 100meg
let y = -vac#branch
let last = length(y) - 1
let w = 2*pi*real(frequency)
let ylow = y[0]
let yhigh = y[last]
let c2 = imag(yhigh)/w[last]
let r1 = 1/real(yhigh)
let c1 = imag(ylow)/w[0] - c2
echo "r1_ohm = $&r1"
echo "c1_f = $&c1"
echo "c2_f = $&c2"
.endc
.end
