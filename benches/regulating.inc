* DC START IN THE REGULATING STATE
* A deck that includes this sets .param dcstart: 1 starts its transient from a
* DC operating point of the regulating die, 0 from the deck's own power-up.
* Its control block runs `optran 1 0 1 10n 2u 1u` ahead of the transient:
* Newton steps, then source stepping without gmin stepping (which folds here
* and only costs time), then a transient fallback that starts from zero and
* ramps the sources over 1 us. It then reads the first recorded point, and
* where the tracer shows the fallback, or the die is not regulating there
* (output off 1.2 V, gate at VIN, bias off), it sets dcstart=0 and runs the
* transient again.

* NODESETS
* Only the bistable parts get one: the bias (zero-current state), the clamp's
* release latch and the re-arm comparator. Inner nets of the core are
* xea.rel on the schematic and xea_rel in the extraction, and signoff renames
* only the nets of a cell placed at the top of a deck, so each is written both
* ways. The hold below gives the name that a netlist lacks a node of its own.
.nodeset v(xdut.xcore.nbias)=0.55
.nodeset v(xdut.xcore.xea.rel)=1.6 v(xdut.xcore.xea_rel)=1.6
.nodeset v(xdut.xcore.xea.uvlo)=0 v(xdut.xcore.xea_uvlo)=0

* HOLDS
* Nodesets act on the first iterations only. Newton steps from them fail, and
* the source stepping that follows crosses the bias start-up and the re-arm's
* hysteresis as folds and stops there. The holds keep the latch at VIN, the
* re-arm output under 0.25 V and the bias above 0.35 V through the stepping.
* In the regulating state none of them carries current, so the operating point
* is the die's own, and all let go within 1 ns. The hold is a function of time,
* not a source, because source stepping would scale a source down with VIN.
Bhold hold 0 V = {dcstart}*max(1 - time/1n, 0)
Bhold_rel xdut.xcore.xea.rel 0 I = 10u*V(hold)*(V(xdut.xcore.xea.rel) - V(vin))
Bhold_rel_x xdut.xcore.xea_rel 0 I = 10u*V(hold)*(V(xdut.xcore.xea_rel) - V(vin))
Bhold_uv xdut.xcore.xea.uvlo 0 I = 100u*V(hold)*max(V(xdut.xcore.xea.uvlo) - 0.25, 0)
Bhold_uv_x xdut.xcore.xea_uvlo 0 I = 100u*V(hold)*max(V(xdut.xcore.xea_uvlo) - 0.25, 0)
Bhold_bias xdut.xcore.nbias 0 I = 1u*V(hold)*min(V(xdut.xcore.nbias) - 0.35, 0)

* DC OPERATING POINT TRACER
* 1 V after a DC operating point. ngspice's transient fallback (optran) starts
* from zero, and a time constant of 1e6 s keeps this node there.
Vdcop dcop_source 0 1
Rdcop dcop_source dcop 1g
Cdcop dcop 0 1m

* DISTURBANCE
* A DC start cannot show a limit cycle that only a disturbance starts, so the
* load takes 1 mA more for 2 us from 2 us, and its release overshoots. Decks
* begin their record at least 10 us later.
Idisturb vout 0 PWL(0 0 2u 0 2.1u {1m*dcstart} 4u {1m*dcstart} 4.1u 0)
