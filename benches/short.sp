rolvo output shorted through {rshort} Ohm for 20 us and released over {trel}, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 iload=10m rshort=1 trel=1u dcstart=1

.param t0={dcstart ? 20u : 90u}
Vin vin 0 PWL(0 {vdd*dcstart} 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* SHORT
* A conductance of 1/rshort closes in 10 ns at t0, 20 us into a DC start or
* at 90 us after a power-up, holds for 20 us and falls linearly to zero over
* trel. Most of the output's rise comes in the last few per cent of that fall.
* CI runs 1 Ohm and 1 us; `make review-protection` also runs slower releases
* and a 25 Ohm overload. The record runs 21 us past the end of the release,
* for the lowest output in the 20 us after it.
Vshort gshort 0 PWL(0 0 {t0} 0 {t0 + 10n} 1 {t0 + 20.01u} 1 {t0 + 20.01u + trel} 0)
Bshort vout 0 I = V(vout) * V(gshort) / {rshort}
.csparam tstop={t0 + 41.01u + trel}
.csparam tstart={t0 - 5u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) i(Vin) v(gshort) v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 50n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 50n
end
let vin = v(vin)
let vout = v(vout)
let ivin = -i(Vin)
let gshort = v(gshort)
wrdata short.dat vin vout ivin gshort
.endc
.end
