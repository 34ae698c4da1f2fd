rolvo output shorted through {rshort} Ohm for 20 us and released over {trel}, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 iload=10m rshort=1 trel=1u

Vin vin 0 PWL(0 0 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* SHORT
* A conductance of 1/rshort closes in 10 ns at 90 us, after start-up at every
* corner, holds for 20 us and falls linearly to zero over trel. Most of the
* output's rise comes in the last few per cent of that fall. CI runs 1 Ohm
* and 1 us; `make review-protection` also runs slower releases and a 25 Ohm
* overload.
Vshort gshort 0 PWL(0 0 90u 0 90.01u 1 110.01u 1 {110.01u + trel} 0)
Bshort vout 0 I = V(vout) * V(gshort) / {rshort}
.csparam tstop={129u + trel}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) i(Vin) v(gshort)
tran 10n $&tstop 85u 50n
let vin = v(vin)
let vout = v(vout)
let ivin = -i(Vin)
let gshort = v(gshort)
wrdata short.dat vin vout ivin gshort
.endc
.end
