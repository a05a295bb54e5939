* rnoise - thermal noise of the kit's rppd in .noise against sqrt(4 k T R) (row rppd_noise)
* 130 kOhm in five segments as ota2's nulling resistor, 1 uA through it from a noiseless source;
* open-circuit noise at 1 kHz against its own DC resistance
isig 0 a dc 1u ac 1
XR1 a r1 0 rppd w=0.5u l=50u
XR2 r1 r2 0 rppd w=0.5u l=50u
XR3 r2 r3 0 rppd w=0.5u l=50u
XR4 r3 r4 0 rppd w=0.5u l=50u
XR5 r4 0 0 rppd w=0.5u l=50u
* a plain resistor only to read the temperature
Rtemp tsense 0 1k

.control
op
let r_ohm = v(a) / 1u
let r_kohm = r_ohm / 1e3
echo "r_kohm = $&r_kohm"
let t_k = @rtemp[temp] + 273.15
set t_k = "$&t_k"
set r_ohm = "$&r_ohm"
noise v(a) isig lin 1 1k 1k
setplot noise1
let vn = onoise_spectrum
let vn_expect = sqrt(4 * 1.380649e-23 * $t_k * $r_ohm)
let rppd_noise_err_pct = 100 * (vn / vn_expect - 1)
let vn_nv = 1e9 * vn
echo "vn_nv = $&vn_nv"
echo "rppd_noise_err_pct = $&rppd_noise_err_pct"
.endc
.end
