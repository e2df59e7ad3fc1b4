ENNOR gate current on each bias line against the current that sets the line

* the include places the blocks of the top level itself, so that every device keeps its
* name whatever netlist the top level would come from
.include benches/gate_share_seeds.inc
.include benches/normal_mode.inc

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vcc 1k

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
* the device whose drain current sets each line
set feed_ng = n.xbias.xm1a.nsg13_lv_nmos
set feed_pg = n.xbias.xp3.nsg13_lv_pmos
set feed_pc = n.xbias.xpb.nsg13_lv_pmos
set feed_vr = n.xbias.xqf.nsg13_lv_pmos

* seed the operating point from a settled ramp at this corner
tran 2u 3m uic
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > gate_share_seed.dat
echo "$&vref $&idd" >> gate_share_seed.dat
let index = 0
foreach net $seed_nets
  let seed = v($net)[last]
  alterparam s$&index = $&seed
  let index = index + 1
end
reset

op
let vref = v(out)
let idd = -i(vsup)

* gate current per line, in each device's own sign
* the braces keep ngspice from reading [ige] as an index into the variable
let gate_ng = 0
foreach device $gates_ng
  let gate_ng = gate_ng + @{$device}[ige]
end
let gate_pg = 0
foreach device $gates_pg
  let gate_pg = gate_pg + @{$device}[ige]
end
let gate_pc = 0
foreach device $gates_pc
  let gate_pc = gate_pc + @{$device}[ige]
end
let gate_vr = 0
foreach device $gates_vr
  let gate_vr = gate_vr + @{$device}[ige]
end
let drain_ng = @{$feed_ng}[ide]
let drain_pg = @{$feed_pg}[ide]
let drain_pc = @{$feed_pc}[ide]
let drain_vr = @{$feed_vr}[ide]

echo "vref idd gate_ng gate_pg gate_pc gate_vr drain_ng drain_pg drain_pc drain_vr" > gate_share.dat
echo "$&vref $&idd $&gate_ng $&gate_pg $&gate_pc $&gate_vr $&drain_ng $&drain_pg $&drain_pc $&drain_vr" >> gate_share.dat
.endc
.end
