* The core with the buffer as its collector load, as in the macro, with its rail and bias lines
* held by sources at the macro's operating point (model_rails, same corner). The sources return to
* the chip's VSS, as the LDO's decoupling and the bias block do. Board wires and printed line as in
* board.inc; the including deck hangs its drive, port or resonator on node line.
.include $ROOT/benches/wires.inc
.param fres=6e9
.param trim0={trim_code - 2*floor(trim_code/2)} trim1={floor(trim_code/2) - 2*floor(trim_code/4)} trim2={floor(trim_code/4)}

* CORE AND BUFFER
xcore resp c vcc vb vsscp t0p t1p t2p aco_core
xbuf vddp vssp c vbuf vcas outp aco_buf
* the top level's pad and rail loads (spice/aco_top.spice)
cpres resp vsscp 50f
cpout outp vssp 50f
cpvcc vcc vsscp 100f

* RAIL AND BIAS SOURCES
* model_push steps VCC at vcc_at, then VB at vb_at, each from below to above its value; elsewhere
* the steps are zero
vvcc vcc vssp pwl(0 {vcc_v - vcc_step} {vcc_at} {vcc_v - vcc_step} {vcc_at + 1n} {vcc_v + vcc_step})
vvb vb vssp ac 0 pwl(0 {vb_v - vb_step} {vb_at} {vb_v - vb_step} {vb_at + 1n} {vb_v + vb_step})
vvbuf vbuf vssp dc {vbuf_v}
vvcas vcas vssp dc {vcas_v}
vsup vsup 0 dc {vdd_v}
rsup vsup vsup1 0.1
lvdd vsup1 vddp {lvdd*bondwire}
lvss vssp 0 {lvss*bondwire}
lvssc vsscp 0 {lvssc*bondwire}

* TRIM STRAPS
rt0h vsup1 t0p {1k + (1 - trim0)*1g}
rt0l t0p 0 {1k + trim0*1g}
rt1h vsup1 t1p {1k + (1 - trim1)*1g}
rt1l t1p 0 {1k + trim1*1g}
rt2h vsup1 t2p {1k + (1 - trim2)*1g}
rt2l t2p 0 {1k + trim2*1g}

* BASE WIRES, PRINTED LINE AND LOAD
lbase resp mid {lbase*bondwire}
lprint mid line {lprint}
lout outp load {lout*bondwire}
rload load 0 {load_ohm}
