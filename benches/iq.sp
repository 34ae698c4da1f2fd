rolvo ground current with no load, from a settled transient
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

Vin vin 0 PWL(0 0 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p

* With no load the output pole is near 150 kHz and the loop rings; record the
* last 100 us of 400 us.
.control
set wr_singlescale
set wr_vecnames
save i(Vin) v(vout)
tran 10n 400u 300u 100n
let ivin = -i(Vin)
let vout = v(vout)
wrdata iq.dat ivin vout
.endc
.end
