rolvo trim switch resistance and code steps, DC
.include ../circuits/rolvo_comp.spice
* Run one code pair at one corner, for example
*   signoff sim CONFIG trim_switches --corner slow_cold --at vt=0 --at rz=7

.param vt=8 rz=3

* CODE BITS
.param vtbit0={vt - 2*floor(vt/2)}
.param vtbit1={floor(vt/2) - 2*floor(vt/4)}
.param vtbit2={floor(vt/4) - 2*floor(vt/8)}
.param vtbit3={floor(vt/8) - 2*floor(vt/16)}
.param rzbit0={rz - 2*floor(rz/2)}
.param rzbit1={floor(rz/2) - 2*floor(rz/4)}
.param rzbit2={floor(rz/4) - 2*floor(rz/8)}
.csparam vt_code={vt}
.csparam rz_code={rz}

* SUPPLY AND HELD NODES
vvin vin 0 {vdd}
vvout vout 0 1.2
vcompout compout 0 1.2
vgate gate 0 1.2

* CODE PINS
vdrivevt0 drivevt0 0 {vdd*vtbit0}
vdrivevt1 drivevt1 0 {vdd*vtbit1}
vdrivevt2 drivevt2 0 {vdd*vtbit2}
vdrivevt3 drivevt3 0 {vdd*vtbit3}
rdrivevt0 drivevt0 vt0 1k
rdrivevt1 drivevt1 vt1 1k
rdrivevt2 drivevt2 vt2 1k
rdrivevt3 drivevt3 vt3 1k

vdriverz0 driverz0 0 {vdd*rzbit0}
vdriverz1 driverz1 0 {vdd*rzbit1}
vdriverz2 driverz2 0 {vdd*rzbit2}
rdriverz0 driverz0 rz0 1k
rdriverz1 driverz1 rz1 1k
rdriverz2 driverz2 rz2 1k

* BLOCKS
xdivider vin 0 vout fb vt0 vt1 vt2 vt3 fbrate fbsink rolvo_divider
xcomp vin 0 gate compout rz0 rz1 rz2 rrep rolvo_comp

* Rz has no DC path through Cc, so the test current is drawn from the inner
* node (vout side higher, as in the divider).
irz xcomp.inner 0 10u

* The replica gets the same current as Rz, pushed into its pin.
irep 0 rrep 10u

.control
op

* DIVIDER SWITCHES
* A switch counts only while its gate is low. At code 15 none is on and the
* figure stays 0.
let vt_switch_ohm = 0
foreach bit 0 1 2 3
  let gate = v(xdivider.gate{$bit})
  if gate < v(vin) / 2
    let ron = abs(@n.xdivider.xsw{$bit}.nsg13_hv_pmos[vds] / @n.xdivider.xsw{$bit}.nsg13_hv_pmos[ids])
    if ron > vt_switch_ohm
      let vt_switch_ohm = ron
    end
  end
end

* RZ SWITCHES
* At code 7 none is on and the figure stays 0.
let rz_switch_ohm = 0
foreach bit 0 1 2
  let gate = v(xcomp.gate{$bit})
  if gate < v(vin) / 2
    let ron = abs(@n.xcomp.xsw{$bit}.nsg13_hv_pmos[vds] / @n.xcomp.xsw{$bit}.nsg13_hv_pmos[ids])
    if ron > rz_switch_ohm
      let rz_switch_ohm = ron
    end
  end
end

* RESISTANCES
let rtop_kohm = (v(vout) - v(fb)) / abs(i(vvout)) / 1000
let rz_kohm = (v(compout) - v(xcomp.inner)) / @irz[current] / 1000

* CODE STEPS
* The divider is whole rhigh units, 19/6 + code/8 on top and 125/6 below, so
* Rtop/Rbottom is 0.152 + 0.006 code. Rz is (13 + code) dR and the replica
* 16 dR. Nothing but the bottom leg draws on fb, so both legs carry the
* current of vvout.
let rbottom_kohm = v(fb) / abs(i(vvout)) / 1000
let vt_error_steps = abs(rtop_kohm / rbottom_kohm - (0.152 + 0.006 * vt_code)) / 0.006
let rrep_kohm = v(rrep) / @irep[current] / 1000
let rz_error_steps = abs(16 * rz_kohm / rrep_kohm - (13 + rz_code))

echo vt_switch_ohm = $&vt_switch_ohm
echo rz_switch_ohm = $&rz_switch_ohm
echo rtop_kohm = $&rtop_kohm
echo rz_kohm = $&rz_kohm
echo vt_error_steps = $&vt_error_steps
echo rz_error_steps = $&rz_error_steps
.endc

.end
