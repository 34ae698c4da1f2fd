.subckt rolvo_pass vin gate vout

* PASS DEVICE
* Sized at the dropout point: ss, 105 C, VIN 1.476 V, gate at the 0.55 V floor
* (|VGS| 0.93 V). The gm/ID table (pmos ss_105, L 0.5 um) gives 3.0 uA/um there
* at |VDS| 0.6 V, and a DC run at |VDS| 0.3 V gives 2.75 mA per mm, so 6 mm
* carries 10 mA with a 1.6x margin for mismatch and a lower floor.
XMP drain gate_inner source source sg13_hv_pmos w=6000u l=0.5u ng=600

* ESTIMATED WIRE LOADS
Rwire_in vin source 0.5          ; source bus, half of the 2 Ohm budget
Rwire_out drain vout 0.5         ; drain bus
Rwire_gate gate gate_inner 20    ; gate distribution over the finger array
Cwire_gate gate_inner source 0.3p   ; gate bus beside the source straps
.ends rolvo_pass
