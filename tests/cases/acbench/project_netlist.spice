* the cells that signoff gives the small-signal benches
.include ../../../circuits/rolvo_core.spice
.include ../../../circuits/rolvo_pass.spice
.include ../../../circuits/rolvo_divider.spice
