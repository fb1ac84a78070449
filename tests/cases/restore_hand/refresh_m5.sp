refresh_m5: M5 of hard11t alone and the load on a1, at the first window's VNN and at the low end of the boost window

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../signoff/hard11t.spice

.param vdd=1.2 vpp=2.4

* M5 alone at the size of the redesign, n-well at VDD
Vm5_body m5_body 0 {vdd}
Vm5_source m5_source 0 {vdd}
Vm5_gate m5_gate 0 0
Vm5_drain m5_drain 0 0
XM5 m5_drain m5_gate m5_source m5_body sg13_hv_pmos w=0.6u l=0.4u ng=1

* a cell storing 1 in the refresh before a read, d and db held and a1 driven
Vvdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vwl wl 0 0
Vwlb wlb 0 {vdd}
Vrf rf 0 {vpp}
Vrfb rfb 0 0
Vwct wct 0 {vdd}
Xcell bl wl wlb rf rfb wct vdd 0 hard11t
Vd xcell.d 0 {vdd}
Vdb xcell.db 0 0
Va1 xcell.a1 0 dc 0 ac 1

.control
set num_threads=1

* threshold by source-to-body voltage, in 50 mV steps: the gate voltage at which
* |Id| = 100 nA x W/L with 50 mV from source to drain
let current = 100e-9 * 0.6 / 0.4
let step = 0
while step le 40
  let level = 1.2 - step * 0.05
  let drain = level - 0.05
  let start = level - 1.6
  let stop = level - 0.4
  alter Vm5_source dc = $&level
  alter Vm5_drain dc = $&drain
  dc Vm5_gate $&start $&stop 2m
  let id = abs(i(Vm5_source))
  meas dc gate_on when id=$&current fall=1
  let vtp = $&level - gate_on
  echo "vtp_$&step = $&vtp"
  destroy all
  let step = step + 1
end

* first window: M5 pulling a1 down to db at 0 V, gate at VNN, a1 in 10 mV steps
alter Vm5_drain dc = 0
alter Vm5_gate dc = -1.05
dc Vm5_source 0 2.2 10m
let id = -i(Vm5_source)
let point = 0
while point lt length(id)
  let value = id[point]
  echo "iv_first_$&point = $&value"
  let point = point + 1
end
destroy all

* low end: M5 pulling a1 down to db at 0 V, gate at VNN, a1 in 10 mV steps
alter Vm5_gate dc = -1.5
dc Vm5_source 0 2.2 10m
let id = -i(Vm5_source)
let point = 0
while point lt length(id)
  let value = id[point]
  echo "iv_low_$&point = $&value"
  let point = point + 1
end
destroy all

* first window: capacitance of a1 with RFB at VNN, a1 in 100 mV steps
alter Vrfb dc = -1.05
let point = 0
while point le 22
  let level = point * 0.1
  alter Va1 dc = $&level
  ac lin 1 1meg 1meg
  let cap = -imag(i(Va1)) / (2 * pi * 1e6)
  echo "cap_first_$&point = $&cap"
  destroy all
  let point = point + 1
end

* low end: capacitance of a1 with RFB at VNN, a1 in 100 mV steps
alter Vrfb dc = -1.5
let point = 0
while point le 22
  let level = point * 0.1
  alter Va1 dc = $&level
  ac lin 1 1meg 1meg
  let cap = -imag(i(Va1)) / (2 * pi * 1e6)
  echo "cap_low_$&point = $&cap"
  destroy all
  let point = point + 1
end
.endc

.end
