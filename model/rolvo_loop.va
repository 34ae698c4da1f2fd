// Small-signal and large-signal loop model of the rolvo regulator, fitted at one corner.

`include "constants.vams"
`include "disciplines.vams"

module rolvo_loop(vin, vss, vref, fb, fbd, vout);
inout vin, vss, vref, fb, fbd, vout;
electrical vin, vss, vref, fb, fbd, vout;
electrical gate, mirror, inner, middle, hold;

// Every default lies outside its range, so a card that leaves a parameter out
// stops the simulator at setup rather than running with a made-up value.

// AMPLIFIER
parameter real gm1 = 0 from (0:inf);                // S, input pair at balance
parameter real itail = 0 from (0:inf);              // A
parameter real vos = 1 from [-0.1:0.1];             // V, input offset at the operating point
parameter real fmirror = 0 from (0:inf);            // Hz, mirror pole
parameter real gvin = 1 from (-1e-3:1e-3);          // S, output conductance to VIN
parameter real gvss = 1 from (-1e-3:1e-3);          // S, output conductance to vss
parameter real cgate = -1 from [0:inf);             // F, output node to vss
parameter real cvin = -1 from [0:inf);              // F, output node to VIN
parameter real cin = -1 from [0:inf);               // F, fb to vss
parameter real vfloor = -1 from [0:inf);            // V, lowest gate
parameter real knee_floor = 0 from (0:inf);         // V
parameter real knee_top = 0 from (0:inf);           // V, below VIN
parameter real gpullup = -1 from [0:inf);           // S, line-step pull-up from VIN
parameter real tpullup = 0 from (0:inf);            // s, hold time of the pull-up
parameter real vuvlo = 0 from (0:inf);              // V, VIN below which the gate is clamped to VIN
parameter real uvwidth = 0 from (0:inf);            // V, half the span of the switch
parameter real gclamp = -1 from [0:inf);            // S, clamp from VIN to gate

// COMPENSATION
parameter real cc = 0 from (0:inf);                 // F
parameter real rz = 0 from (0:inf);                 // Ohm
parameter real cinner = -1 from [0:inf);            // F, inner node to vss
parameter real crz = -1 from [0:inf);               // F, middle of Rz to vss
parameter real cwell = -1 from [0:inf);             // F, vout to vss in the core

// PASS DEVICE
parameter real ispec = 0 from (0:inf);              // A
parameter real vth = 0 from (0:inf);                // V
parameter real slope = 0 from (0:inf);              // subthreshold slope factor
parameter real lambda = -1 from [0:inf);            // 1/V
parameter real cgs = -1 from [0:inf);               // F
parameter real cgd = -1 from [0:inf);               // F
parameter real cdb = -1 from [0:inf);               // F, vout to VIN

// DIVIDER AND LOAD
parameter real rtop = 0 from (0:inf);               // Ohm, vout to fbd
parameter real rbottom = 0 from (0:inf);            // Ohm, fbd to vss
parameter real cfb = -1 from [0:inf);               // F, fbd to vss
parameter real cdivider = -1 from [0:inf);          // F, vout to vss
parameter real cload = -1 from [0:inf);             // F

analog function real softplus;
    input x;
    real x;
    begin
        if (x > 40.0)
            softplus = x;
        else if (x < -40.0)
            softplus = exp(x);
        else
            softplus = ln(1.0 + exp(x));
    end
endfunction

real balance, ifb, iref, rearm, vsg, vsd, forward, reverse;

analog begin
    // INPUT PAIR
    balance = tanh(gm1 * (V(fb, vref) - vos) / itail);
    ifb = 0.5 * itail * (1.0 + balance);
    iref = 0.5 * itail * (1.0 - balance);
    I(fb, vss) <+ ddt(cin * V(fb, vss));

    // MIRROR
    // The mirror node holds ifb/itail as a voltage behind 1 S.
    I(mirror, vss) <+ V(mirror, vss) - ifb / itail;
    I(mirror, vss) <+ ddt(V(mirror, vss)) / (2.0 * `M_PI * fmirror);

    // OUTPUT AND SWING LIMITS
    I(vin, gate) <+ itail * V(mirror, vss) * tanh(V(vin, gate) / knee_top);
    I(gate, vss) <+ iref * tanh((V(gate, vss) - vfloor) / knee_floor);
    I(vin, gate) <+ gvin * V(vin, gate);
    I(gate, vss) <+ gvss * V(gate, vss);
    I(vin, gate) <+ ddt(cvin * V(vin, gate));
    I(gate, vss) <+ ddt(cgate * V(gate, vss));

    // LINE-STEP PULL-UP
    // The hold node follows VIN behind tpullup, and the pull-up injects the
    // difference, so it acts on supply ripple only.
    I(hold, vss) <+ V(hold, vin);
    I(hold, vss) <+ ddt(tpullup * V(hold, vss));
    I(vin, gate) <+ gpullup * V(vin, hold);

    // UNDER-VOLTAGE RE-ARM
    // The clamp turns on along a cubic step with no tail, because any leak above
    // vuvlo + uvwidth would outweigh the amplifier's pull-down near dropout. It
    // is level-sensitive only; the release delay and hysteresis are left out.
    rearm = (vuvlo - V(vin, vss)) / uvwidth;
    if (rearm >= 1.0)
        rearm = 1.0;
    else if (rearm <= -1.0)
        rearm = 0.0;
    else
        rearm = 0.5 + 0.75 * rearm - 0.25 * rearm * rearm * rearm;
    I(vin, gate) <+ gclamp * V(vin, gate) * rearm;

    // COMPENSATION
    // Rz is split in two halves to place its own capacitance at the middle.
    I(gate, inner) <+ ddt(cc * V(gate, inner));
    I(inner, middle) <+ 2.0 * V(inner, middle) / rz;
    I(middle, vout) <+ 2.0 * V(middle, vout) / rz;
    I(inner, vss) <+ ddt(cinner * V(inner, vss));
    I(middle, vss) <+ ddt(crz * V(middle, vss));
    I(vout, vss) <+ ddt(cwell * V(vout, vss));

    // PASS DEVICE
    vsg = V(vin, gate);
    vsd = V(vin, vout);
    forward = softplus((vsg - vth) / (2.0 * slope * $vt));
    reverse = softplus((vsg - vth - slope * vsd) / (2.0 * slope * $vt));
    // Channel-length modulation as exp(lambda vsd) keeps the current's sign for
    // any drain voltage, which (1 + lambda vsd) loses with vout far above VIN.
    I(vin, vout) <+ ispec * (forward * forward - reverse * reverse) * exp(lambda * vsd);
    I(gate, vin) <+ ddt(cgs * V(gate, vin));
    I(gate, vout) <+ ddt(cgd * V(gate, vout));
    I(vout, vin) <+ ddt(cdb * V(vout, vin));

    // DIVIDER
    I(vout, fbd) <+ V(vout, fbd) / rtop;
    I(fbd, vss) <+ V(fbd, vss) / rbottom;
    I(fbd, vss) <+ ddt(cfb * V(fbd, vss));
    I(vout, vss) <+ ddt(cdivider * V(vout, vss));

    // LOAD
    I(vout, vss) <+ ddt(cload * V(vout, vss));
end

endmodule
