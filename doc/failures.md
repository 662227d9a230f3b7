# Design failures

Each entry gives what failed while the first circuit was built, its cause and its fix.

## Node B close to oscillation

With node B carrying only Ld2's loss, the cascode stage had a gain peak that pushed Rollett K toward 1. A 1.7 um rppd (about 500 ohm) from VDD to node B now sets its Q.

## K below 1 through the supply

Supply ripple through Ld1 coupled the input stage to the output, and K fell below 1. Ld1 now returns to its own RC-filtered supply (rppd and cap_cmim), and the follower was narrowed to 120 um.

## Input noise read as a current

ngspice's inoise_spectrum of a voltage source is in V/sqrt(Hz), not A/sqrt(Hz). The noise figure is now computed from it as a voltage against 4kT0Rs.

## Source resistor temperature

A resistor's temp instance parameter in ngspice is an offset from the circuit temperature, so temp=16.85 on the source read about 0.4 dB high. The source is now noiseless and the measurement adds the 290 K source noise.

## Notch 350 MHz low

The first bank put the notch 350 MHz below 5.5 GHz, because the wire load on node T and the pull-up resistors' parasitics were left out of the sizing. The bank capacitors were reduced, and the pull-ups are 100 kohm, since lower values load the trap with loss.

## Enhancement ratio too low

The first pair gave k of about 0.3. The pair grew to three units and R_q was lowered. The loop's gm times R_q then moved with VDD, so the PMOS mirrors went to L = 2 um and the NMOS units to L = 0.6 um.

## Parameter name clash

A deck parameter named ln clashed with ngspice's natural logarithm, so the bench read a wrong value. Parameters use whole words now.

## Mirror spread

Short-channel mirrors in the bias block copied with channel-length modulation errors beyond 10%. Mirror lengths are 1 um.

## Precharge kick

The precharge switches kicked the bypass nodes at the end of the fast-charge window. Their gates now switch instead of their drains, and the clamp drain switch is 16 um.

## Frozen device vector after reset

A save of a device vector such as the footer's ids, given before alterparam and reset, kept returning the last value of the previous run for the whole transient. The loop bench now saves the vector after each reset.
