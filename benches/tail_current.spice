* Tail current of the gm cell

* Decks name the LNA instance Xlna (an lna_enabled) and its supply node sup.
* A constant-gm loop sets gm, not current, so the tail's design value differs by corner. The values at code 0 come from the trim bench on the extracted leaves, and the tail follows the code as (16 + code)/16.

* The tail current is read across the notch's sense resistor RSENSE, since extraction renames devices.
* A bench copy of the same rppd, fed 100 uA, gives its resistance at this corner and temperature.
* Its size comes from the notch netlist, which make writes beside it.
.include build/netlist/notch_sense.spice
Isense_replica 0 sense_replica 100u
Xsense_replica sense_replica 0 0 rppd w={sense_width} l={sense_length} m=1 b=0

.control
op
let sense_ohms = v(sense_replica)/100e-6
let tail_ua = v(xlna.xbench.xdut.xnotch.sense)/sense_ohms*1e6
echo "tail_ua = $&tail_ua"

* design value at this corner and code
* Comparisons are written gt and lt, since > redirects output in a .control line.
let supply = v(sup)
let tail_code = 4*(v(xlna.t2drive) gt supply/2) + 2*(v(xlna.t1drive) gt supply/2) + (v(xlna.t0drive) gt supply/2)
let hot = ($temp gt 50)
let cold = ($temp lt 0)
let low = (supply lt 1.1)
let high = (supply gt 1.3)
let typical = (1 - low)*(1 - high)*(1 - hot)*(1 - cold)
let tail_design = typical*58.5 + low*cold*35.6 + low*hot*55.2 + high*cold*59.6 + high*hot*87.3
if tail_design > 0
  let tail_ratio = tail_ua/(tail_design*(16 + tail_code)/16)
  echo "tail_ratio = $&tail_ratio"
else
  echo "tail: no design value at $temp C"
end
.endc
