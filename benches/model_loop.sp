rolvo loop model, loop gain with Tian's probe at fb and supply rejection, 1 mA
.include fixture.inc

.param iload=1m

* The runner supplies the compiled module and its card (rolvo_model), with
* the corner's .temp and vdd, as the sign-off header does for the transistors.
Vin vin 0 DC {vdd} AC 0
Xref vin 0 vref reference
Nloop vin 0 vref fb fbd vout rolvo_model
Vprobe fb fbd DC 0 AC 1
Iprobe 0 fbd DC 0 AC 0
Rload vout 0 {1.2/iload}

.control
set wr_singlescale
set wr_vecnames
op
if v(vout) < 1.1 | v(vout) > 1.3
  echo "model loop: operating point off regulation, vout = $&v(vout)"
  quit 1
end
echo vout = $&v(vout)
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
wrdata model_loop.dat t_re t_im
alter Iprobe acmag=0
alter Vin acmag=1
ac dec 20 1 100meg
let a = v(vout)/v(vin)
let a_re = real(a)
let a_im = imag(a)
wrdata model_psrr.dat a_re a_im
.endc
.end
