* Bench environment

.include design/coil.spice
.include design/wire_loads.spice
.include design/baltrin.spice

* trim code and its bits
.param trimcode=0
.param trim2={floor(trimcode/4)}
.param trim1={floor(trimcode/2)-2*floor(trimcode/4)}
.param trim0={trimcode-2*floor(trimcode/2)}

* The IP between its 50 ohm ports: pad and ESD estimate at RFIN, mixer at RFOUT, supply feed, 1 kohm drives.
* SRC is the source side of the pad, VDDPIN the IP's own supply pin, which feeds IREF.
.subckt lna_bench SRC OUT SUP VDDPIN IREF ENDRIVE T2DRIVE T1DRIVE T0DRIVE
Cpad SRC 0 100f
Rsupply SUP sup1 0.5
Lsupply sup1 VDDPIN 0.5n
Ren ENDRIVE en 1k
Rtrim2 T2DRIVE trim2 1k
Rtrim1 T1DRIVE trim1 1k
Rtrim0 T0DRIVE trim0 1k
Rmixer OUT 0 2k noisy=0
Cmixer OUT 0 200f
Xdut SRC OUT IREF en trim2 trim1 trim0 VDDPIN 0 baltrin
.ends lna_bench

* The LNA enabled, IREF on, at the code that trimcode sets.
.subckt lna_enabled SRC OUT SUP
Ireference vddpin iref 20u
Rreference vddpin iref 1meg
Venable endrive 0 {vdd}
Vtrim2 t2drive 0 {vdd*trim2}
Vtrim1 t1drive 0 {vdd*trim1}
Vtrim0 t0drive 0 {vdd*trim0}
Xbench SRC OUT SUP vddpin iref endrive t2drive t1drive t0drive lna_bench
.ends lna_enabled

* The LNA waking at 5 ns when wake is 1: EN rises with a 100 ps edge, and IREF with its 1 Mohm rises with it when switched is 1 or is on throughout when switched is 0.
.param wake=0 switched=1
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.subckt lna_waking SRC OUT SUP
Vreference_on on 0 pwl(0 {1-wake*switched} 5n {1-wake*switched} 5.1n 1)
Greference vddpin iref on 0 20u
Sreference vddpin rreference on 0 bench_switch
Rreference rreference iref 1meg
Venable endrive 0 pwl(0 {vdd*(1-wake)} 5n {vdd*(1-wake)} 5.1n {vdd})
Vtrim2 t2drive 0 {vdd*trim2}
Vtrim1 t1drive 0 {vdd*trim1}
Vtrim0 t0drive 0 {vdd*trim0}
Xbench SRC OUT SUP vddpin iref endrive t2drive t1drive t0drive lna_bench
.ends lna_waking

* The LNA disabled: EN low, IREF and its 1 Mohm absent.
.subckt lna_disabled SRC OUT SUP
Venable endrive 0 0
Vtrim2 t2drive 0 {vdd*trim2}
Vtrim1 t1drive 0 {vdd*trim1}
Vtrim0 t0drive 0 {vdd*trim0}
Xbench SRC OUT SUP vddpin iref endrive t2drive t1drive t0drive lna_bench
.ends lna_disabled

* The LNA on a supply that ramps: EN follows the supply, and IREF scales with it.
.subckt lna_ramping SRC OUT SUP
Greference vddpin iref SUP 0 {20u/vdd}
Rreference vddpin iref 1meg
Renable SUP endrive 1
Vtrim2 t2drive 0 {vdd*trim2}
Vtrim1 t1drive 0 {vdd*trim1}
Vtrim0 t0drive 0 {vdd*trim0}
Xbench SRC OUT SUP vddpin iref endrive t2drive t1drive t0drive lna_bench
.ends lna_ramping
