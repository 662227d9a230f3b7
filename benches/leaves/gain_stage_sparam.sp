* S-parameters after trim, gain stage as configured, the other leaves from their schematics
.include build/netlist/input_stage.spice
.include build/netlist/notch.spice
.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include benches/sparam.sp
