clasp-buffer poly resistor noise in .noise
.param vdd=1.2

* each resistor alone on 1 pF must give kT/C, 64.3 uV at 27 C, or the kit's model is silent
vin in 0 dc {vdd/4} ac 1
xrhigh in high 0 rhigh w=0.5u l=50u
chigh high 0 1p
xrppd in low 0 rppd w=0.5u l=50u
clow low 0 1p

.control
noise v(high) vin dec 20 1 100g
setplot noise2
let rhigh_noise_uv = onoise_total * 1e6
print rhigh_noise_uv
noise v(low) vin dec 20 1 100g
setplot noise4
let rppd_noise_uv = onoise_total * 1e6
print rppd_noise_uv
.endc
.end
