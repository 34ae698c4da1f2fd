rolvo dropout, VIN ramped down from 1.8 V with a 10 mA sink
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 dcstart=1 vstop=1.1

* Sink 10 mA, from 80 us in a power-up and from the start in a DC start,
* then lower VIN from 1.8 V by 7 mV/us, slow against the loop, from t0: 25 us
* into a DC start, or 120 us after a power-up. The record starts 10 us before
* t0. The output falls 2 % at about 1.28 V, where the pass device runs out of
* drive, well above the re-arm at about 1.1 V.
* The hold-node restore switches for about 15 us after the ramp starts before
* it settles to its share of the fall, so the ramp starts 0.45 V above the
* dropout point rather than at 3.3 V. From 1.6 V it was still switching there.
.param vtop=1.8 vend=1.15 fall={2.15/300u}
.param t0={dcstart ? 25u : 120u}
.param tsink={dcstart ? -1u : 80u}
Vin vin 0 PWL(0 {vtop*dcstart} 10u {vtop} {t0} {vtop} {t0 + (vtop - vend)/fall} {vend})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
* The sink holds 10 mA down to 0.2 V and fades below it, as a real load does,
* so that it does not drive the output negative once the under-voltage clamp
* shuts the pass device.
Bsink vout 0 I = 10m * min(max((time - {tsink}) / 1u, 0), 1) * min(max(V(vout), 0) / 0.2, 1)

* The run stops once VOUT is under vstop, about 10 us of the ramp past the 2 %
* point, since nothing after it is read; `make dropout-full` runs the whole
* ramp, through the re-arm.
.csparam tstop={t0 + (vtop - vend)/fall}
.csparam tstart={t0 - 10u}
.csparam vstop={vstop}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
stop when v(vout) lt $&vstop
tran 10n $&tstop $&tstart 100n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  stop when v(vout) lt $&vstop
  tran 10n $&tstop $&tstart 100n
end
let vin = v(vin)
let vout = v(vout)
wrdata dropout.dat vin vout
.endc
.end
