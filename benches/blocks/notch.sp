* Notch block bench

* Models of the surroundings
.include design/coil.spice

* Supply with the IP's decoupling
Vsup sup 0 {vdd}
Rsup sup sup1 0.5
Lsup sup1 vdd 0.5n
XCdec1 vdd 0 cap_cmim w=70u l=70u m=1
XCdec2 vdd 0 cap_cmim w=70u l=70u m=1

* Node A: Ld1, M1's output and its drain current
Vaground aground 0 {vdd}
Xld1 vdd a coil l=3.6n f0=4g q=10
Ca a 0 250f
Ra a aground 2k
Iac 0 a dc 0 ac 1

* Trap and the block under test
Xlf a t coil l=17n f0=5.5g q=10
Ven endrive 0 {vdd}
Ren endrive eni 1k
Vtrim2 trim2drive 0 0
Vtrim1 trim1drive 0 0
Vtrim0 trim0drive 0 0
Rtrim2 trim2drive trim2 1k
Rtrim1 trim1drive trim1 1k
Rtrim0 trim0drive trim0 1k
Xdut a t trim2 trim1 trim0 eni vdd 0 notch

* Passive reference: the same trap with the enhancement off, on its own supply
Vsupp vddp 0 {vdd}
Xld1p vddp ap coil l=3.6n f0=4g q=10
Cap ap 0 250f
Rap ap aground 2k
Iacp 0 ap dc 0 ac 1
Xlfp ap tp coil l=17n f0=5.5g q=10
Xpassive ap tp trim2 trim1 trim0 0 vddp 0 notch

* Tail current across the sense resistor, scaled by a bench copy fed 100 uA
Isense_replica 0 sense_replica 100u
.include build/netlist/notch_sense.spice
Xsense_replica sense_replica 0 0 rppd w={sense_width} l={sense_length} m=1 b=0

* Kick into the loop's gate line
Vkick kick 0 dc 0
Ckick kick xdut.vn 10f

.control
set num_threads=1

* Read the supply for the logic levels
op
let supply = v(sup)
set vs = $&supply

* Step the trim code: tail current, notch and depth
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  let level2 = bit2*$vs
  let level1 = bit1*$vs
  let level0 = bit0*$vs
  alter vtrim2 dc = level2
  alter vtrim1 dc = level1
  alter vtrim0 dc = level0
  op
  let tail = v(xdut.sense)/v(sense_replica)*100
  echo "tail_ua_c$code = $&tail"
  ac lin 3401 3.1g 6.5g
  meas ac peak MAX vdb(a) from=3.1g to=4.8g
  meas ac floor MIN vdb(a) from=4.8g to=6.5g
  meas ac fnotch MIN_AT vdb(a) from=4.8g to=6.5g
  meas ac floorp MIN vdb(ap) from=4.8g to=6.5g
  let ghz = fnotch/1e9
  let depth = peak - floor
  let kest = 1 - 10^((floor - floorp)/20)
  echo "notch_ghz_c$code = $&ghz"
  echo "depth_db_c$code = $&depth"
  echo "k_est_c$code = $&kest"
end

* Kick the loop at the extreme codes and compare the tail ripple late and early
foreach code 0 7
  let level = $code/7*$vs
  alter vtrim2 dc = level
  alter vtrim1 dc = level
  alter vtrim0 dc = level
  alter @vkick[pwl] = [ 0 0 20n 0 20.1n 0.2 ]
  save xdut.sense sense_replica
  tran 20p 220n
  let tailt = v(xdut.sense)/v(sense_replica)*100
  meas tran early PP tailt from=20n to=60n
  meas tran late PP tailt from=180n to=220n
  let ratio = late/early
  echo "loop_ripple_early_ua_c$code = $&early"
  echo "loop_ripple_late_ua_c$code = $&late"
  echo "loop_ripple_ratio_c$code = $&ratio"
end

* Power down and read the supply current at the extreme codes
alter @vkick[pwl] = [ 0 0 1 0 ]
alter ven dc = 0
foreach code 0 7
  let level = $code/7*$vs
  alter vtrim2 dc = level
  alter vtrim1 dc = level
  alter vtrim0 dc = level
  save i(vsup)
  tran 20p 20n
  let idd = -i(vsup)*1e6
  meas tran iddoff AVG idd from=10n to=20n
  echo "idd_off_ua_c$code = $&iddoff"
end
.endc
.end
