* Thermal noise of one rppd unit in .noise

Ibias 0 a dc 10u ac 1
XR a 0 0 rppd w=1u l=63u

.control
op
let resistance = v(a)/10u
echo "resistance $&resistance" > resistor_noise.txt
noise v(a) Ibias dec 1 1meg 10meg
setplot previous
let density = onoise_spectrum[0]
echo "density $&density" >> resistor_noise.txt
.endc
