rolvo loop gain at one load, Tian's two-injection probe at fb
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 iload=1m dcstart=0

* SUPPLY AND PINS
Vin vin 0 DC {vdd} PWL(0 {vdd*dcstart} 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}

* THE REGULATOR, OPENED AT FB
* The leaf cells are wired as in rolvo, with the probe between the divider's
* tap (fbd) and the amplifier's input (fb).
Xcore vin 0 vref fb gate vout rz0 rz1 rz2 rrep vcg isense fbrate fbsink sg rolvo_core
Xpass vin 0 gate vout vcg isense sg rolvo_pass
Xdiv vin 0 vout fbd vt0 vt1 vt2 vt3 fbrate fbsink rolvo_divider
Vprobe fb fbd DC 0 AC 1
Iprobe 0 fbd DC 0 AC 0

* LOAD
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

.control
set wr_singlescale
set wr_vecnames
op
if v(vout) < 1.1 | v(vout) > 1.3
  echo "loop: operating point off regulation, vout = $&v(vout)"
  quit 1
end
ac dec 40 1 1g
let tv = -v(fbd)/v(fb)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 1g
let iforward = -ac2.i(vprobe)
let ti = (1 - iforward)/iforward
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
.endc
.end
