.subckt rolvo_pass vin vss gate vout vcg isense sg

* PASS DEVICE
* Sized at the dropout point: ss, 105 C, VIN 1.476 V, gate at the 0.55 V floor
* (|VGS| 0.93 V). The gm/ID table (pmos ss_105, L 0.5 um) gives 3.0 uA/um there
* at |VDS| 0.6 V, and a DC run at |VDS| 0.3 V gives 2.75 mA per mm, so 6 mm
* carries 10 mA with a 1.6x margin for mismatch and a lower floor.
XMP drain gate_inner source source sg13_hv_pmos w=6000u l=0.5u ng=600

* CURRENT SENSE
* One finger of the pass device on the same gate and source strap, 1/600 of
* the output current. The source strap's drop moves the ratio unless both
* share it.
XMS sense gate_inner source source sg13_hv_pmos w=10u l=0.5u

* The cascode holds the sense drain near the pass drain. XMR sits a Vsg
* below the pass drain at 0.25 uA, and XMC, a hundred times its W/L, carries
* the 30 to 70 uA of the sense finger at the limit at about the same density,
* so its source lands near the output. L = 1 um keeps XMR's offset small.
* With XMC only ten times wider the sense drain sat 0.25 V high, the finger
* read low in triode at VIN 1.6 V, and the limit there rose past 60 mA. In a
* short vcg stops at ground and the sense drain rises to one Vsg, which still
* leaves the sense finger saturated.
XMR vcg vcg drain drain sg13_hv_pmos w=2u l=1u
XMC isense vcg sense sense sg13_hv_pmos w=200u l=1u ng=20

* OUTPUT SINK
* Takes what the pass device gives beyond the load while the gate closes,
* driven by rolvo_sink into XMSD. 1.2 mm holds 50 mA at 1.30 V with sg at
* 1.3 V at fast_hot, the highest current limit over mismatch with margin.
* Ten to one keeps sg's pole near 0.4 ns at 10 mA, so the sink lets go as fast
* as its drive does.
XMSD sg sg sink_source vss sg13_hv_nmos w=120u l=0.6u ng=10
XMSK sink_drain sg sink_source vss sg13_hv_nmos w=1200u l=0.6u ng=100

* ESTIMATED WIRE LOADS
Rwire_in vin source 0.5          ; source bus, half of the 2 Ohm budget
Rwire_out drain vout 0.5         ; drain bus
Rwire_gate gate gate_inner 20    ; gate distribution over the finger array
Cwire_gate gate_inner source 0.3p   ; gate bus beside the source straps
Cwire_sense isense source 0.1p   ; sense line to the core, beside the source strap
Cwire_vcg vcg source 0.1p       ; cascode bias from the core
Rwire_sink_out vout sink_drain 0.5   ; sink drain to the output bus
Rwire_sink_vss sink_source vss 0.5   ; sink source bus
Cwire_sg sg vss 0.1p            ; sink drive line from the core
.ends rolvo_pass
