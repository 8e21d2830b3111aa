clasp-buffer output noise
.include cells.inc
.param vdd=1.2 vthr=0.275

vsupply vdd 0 {vdd}
vlow low 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 dc {vthr} ac 1
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

* the 1 kOhm source resistor is the bench's own and adds 4 nV/rtHz at the line
.control
op
noise v(line) vthr dec 20 10 100meg
setplot noise1
* 20 points a decade from 10 Hz put 1 kHz at index 40 and 1 MHz at index 100
let spot_1khz_hz = frequency[40]
let spot_1mhz_hz = frequency[100]
let density_1khz_nv = onoise_spectrum[40] * 1e9
let density_1mhz_nv = onoise_spectrum[100] * 1e9
print spot_1khz_hz spot_1mhz_hz density_1khz_nv density_1mhz_nv
set wr_singlescale
wrdata line_noise.txt onoise_spectrum
setplot noise2
let line_noise_uv = onoise_total * 1e6
print line_noise_uv
.endc
.end
