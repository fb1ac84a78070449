V1: strike on d of the cell just written while it waits for the refresh after the write
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../signoff/hard11t.spice
.temp 27

* levels and edges
.param vdd=1.2 vpp=2.0 vnn=-1.05
.param edge=50p lead=300p hold=100p release=200p width=1.5n

* strike, raising d when rises is 1
.param q=20f taur=20p tauf=200p rises=0

* accesses to row 0: write, read, write of data over its opposite, read
.param t1=1n t2=6n t3=11n t4=16n
.param t0=12.7n data=1

* the written column is refreshed once WCT is back high, and not before the write
.param tafter=13.2n

* supplies
Vvdd vdd 0 {vdd}

* column of 16 cells on one bitline
Xr0 bl wl0 wlb0 rf rfb wct vdd 0 hard11t
Xr1 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr2 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr3 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr4 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr5 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr6 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr7 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr8 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr9 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr10 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr11 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr12 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr13 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr14 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr15 bl wlidle wlbidle rf rfb wct vdd 0 hard11t

* precharge and write driver
Xpre bl preb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdown bl wd0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xup bl wd1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* row lines
Vwlidle wlidle 0 0
Vwlbidle wlbidle 0 {vdd}
Vwl0 wl0 0 PWL(0 0
+ {t1-edge/2} 0 {t1+edge/2} {vdd} {t1+width-edge/2} {vdd} {t1+width+edge/2} 0
+ {t2-edge/2} 0 {t2+edge/2} {vdd} {t2+width-edge/2} {vdd} {t2+width+edge/2} 0
+ {t3-edge/2} 0 {t3+edge/2} {vdd} {t3+width-edge/2} {vdd} {t3+width+edge/2} 0
+ {t4-edge/2} 0 {t4+edge/2} {vdd} {t4+width-edge/2} {vdd} {t4+width+edge/2} 0)
Vwlb0 wlb0 0 PWL(0 {vdd}
+ {t1-edge/2} {vdd} {t1+edge/2} 0 {t1+width-edge/2} 0 {t1+width+edge/2} {vdd}
+ {t2-edge/2} {vdd} {t2+edge/2} 0 {t2+width-edge/2} 0 {t2+width+edge/2} {vdd}
+ {t3-edge/2} {vdd} {t3+edge/2} 0 {t3+width-edge/2} 0 {t3+width+edge/2} {vdd}
+ {t4-edge/2} {vdd} {t4+edge/2} 0 {t4+width-edge/2} 0 {t4+width+edge/2} {vdd})

* column refresh: a lead before the first write and the reads, released once the wordline is up,
* and for the second write only once WCT is back high
Vrf rf 0 PWL(0 0
+ {t1-lead-edge/2} 0 {t1-lead+edge/2} {vpp} {t1+hold} {vpp} {t1+hold+release} 0
+ {t2-lead-edge/2} 0 {t2-lead+edge/2} {vpp} {t2+hold} {vpp} {t2+hold+release} 0
+ {tafter-edge/2} 0 {tafter+edge/2} {vpp} {tafter+lead+hold} {vpp} {tafter+lead+hold+release} 0
+ {t4-lead-edge/2} 0 {t4-lead+edge/2} {vpp} {t4+hold} {vpp} {t4+hold+release} 0)
Vrfb rfb 0 PWL(0 {vdd}
+ {t1-lead-edge/2} {vdd} {t1-lead+edge/2} {vnn} {t1+hold} {vnn} {t1+hold+release} {vdd}
+ {t2-lead-edge/2} {vdd} {t2-lead+edge/2} {vnn} {t2+hold} {vnn} {t2+hold+release} {vdd}
+ {tafter-edge/2} {vdd} {tafter+edge/2} {vnn} {tafter+lead+hold} {vnn} {tafter+lead+hold+release} {vdd}
+ {t4-lead-edge/2} {vdd} {t4-lead+edge/2} {vnn} {t4+hold} {vnn} {t4+hold+release} {vdd})

* write control, low from before each write's wordline until 0.2 ns after it has fallen
Vwct wct 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.2n-edge/2} 0 {t1+width+0.2n+edge/2} {vdd}
+ {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} 0 {t3+width+0.2n-edge/2} 0 {t3+width+0.2n+edge/2} {vdd})

* precharge off around every access; the first write stores the opposite of data, the second data
Vpreb preb 0 PWL(0 0
+ {t1-0.6n-edge/2} 0 {t1-0.6n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0
+ {t2-0.6n-edge/2} 0 {t2-0.6n+edge/2} {vdd} {t2+width+0.1n-edge/2} {vdd} {t2+width+0.1n+edge/2} 0
+ {t3-0.6n-edge/2} 0 {t3-0.6n+edge/2} {vdd} {t3+width+0.1n-edge/2} {vdd} {t3+width+0.1n+edge/2} 0
+ {t4-0.6n-edge/2} 0 {t4-0.6n+edge/2} {vdd} {t4+width+0.1n-edge/2} {vdd} {t4+width+0.1n+edge/2} 0)
Vwd0 wd0 0 PWL(0 0
+ {t1-0.5n-edge/2} 0 {t1-0.5n+edge/2} {vdd*data} {t1+width+0.1n-edge/2} {vdd*data} {t1+width+0.1n+edge/2} 0
+ {t3-0.5n-edge/2} 0 {t3-0.5n+edge/2} {vdd*(1-data)} {t3+width+0.1n-edge/2} {vdd*(1-data)} {t3+width+0.1n+edge/2} 0)
Vwd1b wd1b 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} {vdd*data} {t1+width+0.1n-edge/2} {vdd*data} {t1+width+0.1n+edge/2} {vdd}
+ {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} {vdd*(1-data)} {t3+width+0.1n-edge/2} {vdd*(1-data)} {t3+width+0.1n+edge/2} {vdd})

* strike into d of row 0, connected to the cell's internal node by its flattened name
Bstrike 0 strike I = {(2*rises-1)*q/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
Vstrike strike xr0.d 0

* timestep breakpoint at the onset, because the behavioural source sets none
Vonset onset 0 PWL(0 0 {t0} 0 {t0+taur} 1)
Ronset onset 0 1meg

* starting states: row 0 holds what its first write stores, the other rows the same
.ic v(xr0.d)=0 v(xr0.db)=1.2 v(xr0.a1)=1.2 v(xr0.a2)=1.2
.ic v(xr1.d)=0 v(xr1.db)=1.2 v(xr1.a1)=1.2 v(xr1.a2)=1.2
.ic v(xr2.d)=0 v(xr2.db)=1.2 v(xr2.a1)=1.2 v(xr2.a2)=1.2
.ic v(xr3.d)=0 v(xr3.db)=1.2 v(xr3.a1)=1.2 v(xr3.a2)=1.2
.ic v(xr4.d)=0 v(xr4.db)=1.2 v(xr4.a1)=1.2 v(xr4.a2)=1.2
.ic v(xr5.d)=0 v(xr5.db)=1.2 v(xr5.a1)=1.2 v(xr5.a2)=1.2
.ic v(xr6.d)=0 v(xr6.db)=1.2 v(xr6.a1)=1.2 v(xr6.a2)=1.2
.ic v(xr7.d)=0 v(xr7.db)=1.2 v(xr7.a1)=1.2 v(xr7.a2)=1.2
.ic v(xr8.d)=0 v(xr8.db)=1.2 v(xr8.a1)=1.2 v(xr8.a2)=1.2
.ic v(xr9.d)=0 v(xr9.db)=1.2 v(xr9.a1)=1.2 v(xr9.a2)=1.2
.ic v(xr10.d)=0 v(xr10.db)=1.2 v(xr10.a1)=1.2 v(xr10.a2)=1.2
.ic v(xr11.d)=0 v(xr11.db)=1.2 v(xr11.a1)=1.2 v(xr11.a2)=1.2
.ic v(xr12.d)=0 v(xr12.db)=1.2 v(xr12.a1)=1.2 v(xr12.a2)=1.2
.ic v(xr13.d)=0 v(xr13.db)=1.2 v(xr13.a1)=1.2 v(xr13.a2)=1.2
.ic v(xr14.d)=0 v(xr14.db)=1.2 v(xr14.a1)=1.2 v(xr14.a2)=1.2
.ic v(xr15.d)=0 v(xr15.db)=1.2 v(xr15.a1)=1.2 v(xr15.a2)=1.2

.control
set num_threads=1

* runs: the stored 1 struck at WCT's rise and 0.2 ns before the refresh, and the stored 0 the same
compose strike_times values 12.7n 13.0n 12.7n 13.0n
* (compose reads "-20f -20f" as one difference, so the sign is a switch)
compose rising values 0 0 1 1
compose datas values 1 1 0 0
let run = 0

while run < 4
  if run = 0
    set name = v1.dn_s1_wct
  end
  if run = 1
    set name = v1.dn_s1_refresh
  end
  if run = 2
    set name = v1.dp_s0_wct
  end
  if run = 3
    set name = v1.dp_s0_refresh
  end
  let strike_time = strike_times[run]
  let sign = rising[run]
  let stored = datas[run]
  alterparam t0 = $&strike_time
  alterparam rises = $&sign
  alterparam data = $&stored
  reset
  tran 5p 21n 0 20p

  meas tran a1_wl_fall find v(xr0.a1) at=12.55n
  meas tran a2_wl_fall find v(xr0.a2) at=12.55n
  meas tran a1_onset find v(xr0.a1) at=$&strike_time
  meas tran a2_onset find v(xr0.a2) at=$&strike_time
  meas tran d_low min v(xr0.d) from=$&strike_time to=16n
  meas tran d_high max v(xr0.d) from=$&strike_time to=16n
  meas tran d_end find v(xr0.d) at=20.5n
  meas tran db_end find v(xr0.db) at=20.5n
  let charge_to = strike_time + 3n
  meas tran delivered integ i(vstrike) from=$&strike_time to=$&charge_to
  let kept = ((d_end gt 0.6) eq stored) and ((db_end gt 0.6) ne stored)
  let flip = 1 - kept
  let charge_fc = delivered * 1e15

  echo "{$name}.flip = $&flip"
  echo "{$name}.a1_after_wl_fall_v = $&a1_wl_fall"
  echo "{$name}.a2_after_wl_fall_v = $&a2_wl_fall"
  echo "{$name}.a1_at_onset_v = $&a1_onset"
  echo "{$name}.a2_at_onset_v = $&a2_onset"
  echo "{$name}.d_low_v = $&d_low"
  echo "{$name}.d_high_v = $&d_high"
  echo "{$name}.d_end_v = $&d_end"
  echo "{$name}.db_end_v = $&db_end"
  echo "{$name}.charge_fc = $&charge_fc"
  let run = run + 1
end
.endc

.end
