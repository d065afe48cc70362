* pnoise — phase noise at 1 MHz offset: an ESTIMATE, not a periodic noise analysis (ngspice has none,
* and its devices are silent in transient). Steps: a transient gives the tank's amplitude A and f0;
* .noise at the operating point gives the short-circuit noise current density i_n^2 into stage 1's
* tank (coil loss, Gm and Gmc pairs, tails, bank and varactor resistors, as .noise sees them with the
* pairs balanced: an upper bound, as the switching pairs are quiet part of each cycle). Then Leeson's
* form L = 10 log10( i_n^2 Rp^2 (f0 / (2 Q_L df))^2 / A^2 ) + 3 dB, with Rp = pi A / (2 I_gm) from the
* switching-current amplitude law, Q_L = Rp / (2 pi f0 L), and +3 dB for the tanks' 45 deg operating
* point (phase slope halved: +6 dB) shared by two tanks (-3 dB). Stretch row phase_noise.
.param band=3 c1=8 c2=8 vt=0.6 ten=0 inv=0 dli=0 dlq=0 rsh=1e12
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a small deterministic kick (100 uA for 0.1 ns, about 10 mV on the tank) starts the oscillator;
* this bench does not measure start-up (the startup bench starts it from seeded noise)
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
* noiseless current sense across stage 1's tank: open (1e12 ohm) for the transient, 1 mohm for .noise
rsh xdut.ip xdut.in r={rsh} noisy=0
* .noise needs an input source with an AC value; this one drives nothing of the circuit
vref nref 0 dc 0 ac 1
rref nref 0 1meg noisy=0
.control
save xdut.ip xdut.in
tran 5p 30n 20n 5p
let vi = v(xdut.ip) - v(xdut.in)
meas tran a1 max vi from=20n to=30n
meas tran a2 min vi from=20n to=30n
* 20 periods from the second rising crossing after 20 ns (docs/notes/meas-first-crossing.md)
meas tran ti1 when vi=0 rise=2 td=20n
meas tran ti2 when vi=0 rise=22 td=20n
* keep the transient's figures in the constant plot: the noise analysis opens plots of its own
setplot const
let amp = (tran1.a1 - tran1.a2)/2
let f0 = 20/(tran1.ti2 - tran1.ti1)
alterparam rsh = 1e-3
reset
noise v(xdut.ip, xdut.in) vref lin 2 $&f0 $&f0
setplot const
* short-circuit noise current: the sense resistor's voltage over its 1 mohm
let in2 = mean(noise1.onoise_spectrum)^2/1e-6
* Gm tail at code 8: 76 units of 30 uA (design value)
let igm = 76*30e-6
let rp = pi*amp/(2*igm)
let ql = rp/(2*pi*f0*5e-9)
let zoff = rp*f0/(2*ql*1e6)
let l1m = 10*log10(in2*zoff^2/amp^2) + 3
let in_pa = sqrt(in2)*1e12
let f0mhz = f0/1e6
echo "amp_v = $&amp"
echo "f0_mhz = $&f0mhz"
echo "in_pa_rthz = $&in_pa"
echo "rp_ohm = $&rp"
echo "l1m_dbc = $&l1m"
.endc
.end
