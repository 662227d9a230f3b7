* Trim bank weights at node T, notch leaf as configured

* Node A sits about 80 mV under the supply in the LNA at tt (M1's drain current across Ld1 and its feed), so the
* bench holds it there and shorts it at RF. T is driven at the same level, as Lf would hold it, with 1 V of AC.
Vsupply vdd 0 {vdd}
Va a 0 {vdd-0.08}
Vt t 0 dc {vdd-0.08} ac 1

* enable and code through 1 kohm
Ven endrive 0 {vdd}
Ren endrive eni 1k
Vtrim2 trim2drive 0 0
Vtrim1 trim1drive 0 0
Vtrim0 trim0drive 0 0
Rtrim2 trim2drive trim2 1k
Rtrim1 trim1drive trim1 1k
Rtrim0 trim0drive trim0 1k
Xdut a t trim2 trim1 trim0 eni vdd 0 notch

* tail current across the sense resistor, scaled by a bench copy fed 100 uA
.include build/netlist/notch_sense.spice
Isense_replica 0 sense_replica 100u
Xsense_replica sense_replica 0 0 rppd w={sense_width} l={sense_length} m=1 b=0

.control
set wr_singlescale
set wr_vecnames

* tail current at code 0, and the supply for the logic levels
op
let tail_ua = v(xdut.sense)/v(sense_replica)*100
echo "tail_ua = $&tail_ua"
let supply = v(vdd)
set vs = $&supply

* admittance at T at 5.5 GHz with each bit alone, the pair on and then off
foreach enable 1 0
  let level = $enable*$vs
  alter ven dc = level
  foreach code 0 1 2 4
    let level2 = floor($code/4)*$vs
    let level1 = (floor($code/2) - 2*floor($code/4))*$vs
    let level0 = ($code - 2*floor($code/2))*$vs
    alter vtrim2 dc = level2
    alter vtrim1 dc = level1
    alter vtrim0 dc = level0
    ac lin 1 5.5g 5.5g
    wrdata bank_e{$enable}_c{$code}.txt i(vt)
  end
end
.endc
.end
