rolvo supply rejection at 1 mA, AC on VIN
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 dcstart=0

Vin vin 0 DC {vdd} AC 1 PWL(0 {vdd*dcstart} 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 1.2k

.control
set wr_singlescale
set wr_vecnames
op
if v(vout) < 1.1 | v(vout) > 1.3
  echo "psrr: operating point off regulation, vout = $&v(vout)"
  quit 1
end
ac dec 20 1 100meg
let a = v(vout)/v(vin)
let a_re = real(a)
let a_im = imag(a)
wrdata psrr.dat a_re a_im
.endc
.end
