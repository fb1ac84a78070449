case 2: negative strike on d 1.0 ns before the read that follows a write of 1, with and without an access between

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../signoff/hard11t.spice
.temp 27

* levels and edges
.param vdd=1.2 vpp=2.0 vnn=-1.05
.param edge=50p lead=300p hold=100p release=200p width=1.5n

* strike
.param q=-20f taur=20p tauf=200p

* accesses to row 0: write 0, read, write 1, read, read
.param t1=1n t2=6n t3=11n t4=16n t5=21n
.param t0=15n

* run switches: refresh3 refreshes before the write of 1, after3 refreshes once it has ended
.param refresh3=1 after3=0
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
+ {t4-edge/2} 0 {t4+edge/2} {vdd} {t4+width-edge/2} {vdd} {t4+width+edge/2} 0
+ {t5-edge/2} 0 {t5+edge/2} {vdd} {t5+width-edge/2} {vdd} {t5+width+edge/2} 0)
Vwlb0 wlb0 0 PWL(0 {vdd}
+ {t1-edge/2} {vdd} {t1+edge/2} 0 {t1+width-edge/2} 0 {t1+width+edge/2} {vdd}
+ {t2-edge/2} {vdd} {t2+edge/2} 0 {t2+width-edge/2} 0 {t2+width+edge/2} {vdd}
+ {t3-edge/2} {vdd} {t3+edge/2} 0 {t3+width-edge/2} 0 {t3+width+edge/2} {vdd}
+ {t4-edge/2} {vdd} {t4+edge/2} 0 {t4+width-edge/2} 0 {t4+width+edge/2} {vdd}
+ {t5-edge/2} {vdd} {t5+edge/2} 0 {t5+width-edge/2} 0 {t5+width+edge/2} {vdd})

* column refresh, asserted a lead before each wordline and released after it is up
Vrf rf 0 PWL(0 0
+ {t1-lead-edge/2} 0 {t1-lead+edge/2} {vpp} {t1+hold} {vpp} {t1+hold+release} 0
+ {t2-lead-edge/2} 0 {t2-lead+edge/2} {vpp} {t2+hold} {vpp} {t2+hold+release} 0
+ {t3-lead-edge/2} 0 {t3-lead+edge/2} {vpp*refresh3} {t3+hold} {vpp*refresh3} {t3+hold+release} 0
+ {tafter-edge/2} 0 {tafter+edge/2} {vpp*after3} {tafter+lead+hold} {vpp*after3} {tafter+lead+hold+release} 0
+ {t4-lead-edge/2} 0 {t4-lead+edge/2} {vpp} {t4+hold} {vpp} {t4+hold+release} 0
+ {t5-lead-edge/2} 0 {t5-lead+edge/2} {vpp} {t5+hold} {vpp} {t5+hold+release} 0)
Vrfb rfb 0 PWL(0 {vdd}
+ {t1-lead-edge/2} {vdd} {t1-lead+edge/2} {vnn} {t1+hold} {vnn} {t1+hold+release} {vdd}
+ {t2-lead-edge/2} {vdd} {t2-lead+edge/2} {vnn} {t2+hold} {vnn} {t2+hold+release} {vdd}
+ {t3-lead-edge/2} {vdd} {t3-lead+edge/2} {vdd+(vnn-vdd)*refresh3} {t3+hold} {vdd+(vnn-vdd)*refresh3} {t3+hold+release} {vdd}
+ {tafter-edge/2} {vdd} {tafter+edge/2} {vdd+(vnn-vdd)*after3} {tafter+lead+hold} {vdd+(vnn-vdd)*after3} {tafter+lead+hold+release} {vdd}
+ {t4-lead-edge/2} {vdd} {t4-lead+edge/2} {vnn} {t4+hold} {vnn} {t4+hold+release} {vdd}
+ {t5-lead-edge/2} {vdd} {t5-lead+edge/2} {vnn} {t5+hold} {vnn} {t5+hold+release} {vdd})

* write control, low from before each write's wordline until after it has fallen
Vwct wct 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.2n-edge/2} 0 {t1+width+0.2n+edge/2} {vdd}
+ {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} 0 {t3+width+0.2n-edge/2} 0 {t3+width+0.2n+edge/2} {vdd})

* precharge off around every access, driver on for the writes
Vpreb preb 0 PWL(0 0
+ {t1-0.6n-edge/2} 0 {t1-0.6n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0
+ {t2-0.6n-edge/2} 0 {t2-0.6n+edge/2} {vdd} {t2+width+0.1n-edge/2} {vdd} {t2+width+0.1n+edge/2} 0
+ {t3-0.6n-edge/2} 0 {t3-0.6n+edge/2} {vdd} {t3+width+0.1n-edge/2} {vdd} {t3+width+0.1n+edge/2} 0
+ {t4-0.6n-edge/2} 0 {t4-0.6n+edge/2} {vdd} {t4+width+0.1n-edge/2} {vdd} {t4+width+0.1n+edge/2} 0
+ {t5-0.6n-edge/2} 0 {t5-0.6n+edge/2} {vdd} {t5+width+0.1n-edge/2} {vdd} {t5+width+0.1n+edge/2} 0)
Vwd0 wd0 0 PWL(0 0 {t1-0.5n-edge/2} 0 {t1-0.5n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0)
Vwd1b wd1b 0 PWL(0 {vdd} {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} 0 {t3+width+0.1n-edge/2} 0 {t3+width+0.1n+edge/2} {vdd})

* strike into d of row 0, connected to the cell's internal node by its flattened name
Bstrike 0 strike I = {q/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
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

* run names and switches
compose strike_times values 15n 20n 15n
compose read_times values 16n 21n 16n
compose refresh3s values 1 1 0
compose after3s values 0 0 1
let run = 0

while run < 3
  if run = 0
    set name = case2.next
  end
  if run = 1
    set name = case2.accessed
  end
  if run = 2
    set name = case2.refreshed
  end
  let strike_time = strike_times[run]
  let read_time = read_times[run]
  let judge = read_time + 4.5n
  let switch = refresh3s[run]
  alterparam refresh3 = $&switch
  let switch = after3s[run]
  alterparam after3 = $&switch
  alterparam t0 = $&strike_time
  reset
  tran 5p 26n 0 20p

  * the write of 1, the strike's effect and the read that follows it
  meas tran d_release find v(xr0.d) at=11.1n
  meas tran a1_release find v(xr0.a1) at=11.1n
  meas tran a1_wl_fall find v(xr0.a1) at=12.45n
  meas tran d_write find v(xr0.d) at=12.5n
  meas tran a1_write find v(xr0.a1) at=13n
  meas tran a2_write find v(xr0.a2) at=13n
  meas tran a1_onset find v(xr0.a1) at=$&strike_time
  meas tran a2_onset find v(xr0.a2) at=$&strike_time
  meas tran d_low min v(xr0.d) from=$&strike_time to=$&read_time
  meas tran db_high max v(xr0.db) from=$&strike_time to=$&read_time
  meas tran d_rise find v(xr0.d) at=$&read_time
  meas tran a1_rise find v(xr0.a1) at=$&read_time
  meas tran a2_rise find v(xr0.a2) at=$&read_time
  meas tran d_end find v(xr0.d) at=$&judge
  meas tran db_end find v(xr0.db) at=$&judge
  let charge_to = strike_time + 3n
  meas tran charge integ i(vstrike) from=$&strike_time to=$&charge_to
  let flip = (d_end lt 0.6) and (db_end gt 0.6)
  let charge_fc = charge * 1e15
  let restore_pct = 100 * abs(a1_rise) / 1.2
  if abs(a2_rise) gt abs(a1_rise)
    let restore_pct = 100 * abs(a2_rise) / 1.2
  end

  echo "{$name}.flip = $&flip"
  echo "{$name}.d_at_release_v = $&d_release"
  echo "{$name}.a1_at_release_v = $&a1_release"
  echo "{$name}.a1_before_wl_fall_v = $&a1_wl_fall"
  echo "{$name}.d_after_write_v = $&d_write"
  echo "{$name}.a1_after_write_v = $&a1_write"
  echo "{$name}.a2_after_write_v = $&a2_write"
  echo "{$name}.a1_at_onset_v = $&a1_onset"
  echo "{$name}.a2_at_onset_v = $&a2_onset"
  echo "{$name}.d_low_v = $&d_low"
  echo "{$name}.db_high_v = $&db_high"
  echo "{$name}.d_at_wl_rise_v = $&d_rise"
  echo "{$name}.a1_at_wl_rise_v = $&a1_rise"
  echo "{$name}.a2_at_wl_rise_v = $&a2_rise"
  echo "{$name}.restore_pct = $&restore_pct"
  echo "{$name}.d_end_v = $&d_end"
  echo "{$name}.db_end_v = $&db_end"
  echo "{$name}.charge_fc = $&charge_fc"
  let run = run + 1
end
.endc

.end
