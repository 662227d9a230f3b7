* Wake-up after trim, bias as configured, the other leaves from their schematics
.include build/netlist/input_stage.spice
.include build/netlist/gain_stage.spice
.include build/netlist/notch.spice
.include build/netlist/buffer.spice
.include benches/wakeup.sp
