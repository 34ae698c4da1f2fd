rolvo at the tester, 1 mA, codes and supply from .param
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 vin=1.8 iload=1m dcstart=0

* SUPPLY AND PINS
Vin vin 0 DC {vin} PWL(0 {vin*dcstart} 10u {vin})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo

* REPLICA PROBE
* The tester forces 100 uA into RREP from a source of 100 MOhm through the
* probe's contact, and reads the pin with a 10 MOhm meter.
Iforce 0 force 100u
Rsource force 0 100meg
Rcontact force rrep 2
Rmeter rrep 0 10meg

* LOAD
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* The tester (rolvo/tester.py) runs this circuit with its own analyses. On
* its own the deck powers the die up at mid codes and reads it.
.control
tran 100n 200u 0 500n
let vout_end = v(vout)[length(v(vout)) - 1]
let rrep_end = v(rrep)[length(v(rrep)) - 1]
echo vout = $&vout_end
echo rrep = $&rrep_end
.endc
.end
