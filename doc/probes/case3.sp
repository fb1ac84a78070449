case 3: strikes on an unaccessed cell storing 1 around a periodic refresh, and one before its own read

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../signoff/hard11t.spice
.temp 27

* levels and edges
.param vdd=1.2 vpp=2.0 vnn=-1.05
.param edge=50p lead=300p hold=100p release=200p width=1.5n

* strike charges per node, set for each run
.param qd=0 qa2=0 qdb=0 taur=20p tauf=200p

* accesses to row 0: write 1, read, then the read after the periodic refresh at tp
.param t1=1n t2=6n t3=14n tp=10n
.param t0=9.8n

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
Xup bl wd1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* row lines
Vwlidle wlidle 0 0
Vwlbidle wlbidle 0 {vdd}
Vwl0 wl0 0 PWL(0 0
+ {t1-edge/2} 0 {t1+edge/2} {vdd} {t1+width-edge/2} {vdd} {t1+width+edge/2} 0
+ {t2-edge/2} 0 {t2+edge/2} {vdd} {t2+width-edge/2} {vdd} {t2+width+edge/2} 0
+ {t3-edge/2} 0 {t3+edge/2} {vdd} {t3+width-edge/2} {vdd} {t3+width+edge/2} 0)
Vwlb0 wlb0 0 PWL(0 {vdd}
+ {t1-edge/2} {vdd} {t1+edge/2} 0 {t1+width-edge/2} 0 {t1+width+edge/2} {vdd}
+ {t2-edge/2} {vdd} {t2+edge/2} 0 {t2+width-edge/2} 0 {t2+width+edge/2} {vdd}
+ {t3-edge/2} {vdd} {t3+edge/2} 0 {t3+width-edge/2} 0 {t3+width+edge/2} {vdd})

* column refresh before each access, and the periodic pulse with no wordline, of the same length
Vrf rf 0 PWL(0 0
+ {t1-lead-edge/2} 0 {t1-lead+edge/2} {vpp} {t1+hold} {vpp} {t1+hold+release} 0
+ {t2-lead-edge/2} 0 {t2-lead+edge/2} {vpp} {t2+hold} {vpp} {t2+hold+release} 0
+ {tp-edge/2} 0 {tp+edge/2} {vpp} {tp+lead+hold} {vpp} {tp+lead+hold+release} 0
+ {t3-lead-edge/2} 0 {t3-lead+edge/2} {vpp} {t3+hold} {vpp} {t3+hold+release} 0)
Vrfb rfb 0 PWL(0 {vdd}
+ {t1-lead-edge/2} {vdd} {t1-lead+edge/2} {vnn} {t1+hold} {vnn} {t1+hold+release} {vdd}
+ {t2-lead-edge/2} {vdd} {t2-lead+edge/2} {vnn} {t2+hold} {vnn} {t2+hold+release} {vdd}
+ {tp-edge/2} {vdd} {tp+edge/2} {vnn} {tp+lead+hold} {vnn} {tp+lead+hold+release} {vdd}
+ {t3-lead-edge/2} {vdd} {t3-lead+edge/2} {vnn} {t3+hold} {vnn} {t3+hold+release} {vdd})

* write control low for the write
Vwct wct 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.2n-edge/2} 0 {t1+width+0.2n+edge/2} {vdd})

* precharge off around every access, driver on for the write
Vpreb preb 0 PWL(0 0
+ {t1-0.6n-edge/2} 0 {t1-0.6n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0
+ {t2-0.6n-edge/2} 0 {t2-0.6n+edge/2} {vdd} {t2+width+0.1n-edge/2} {vdd} {t2+width+0.1n+edge/2} 0
+ {t3-0.6n-edge/2} 0 {t3-0.6n+edge/2} {vdd} {t3+width+0.1n-edge/2} {vdd} {t3+width+0.1n+edge/2} 0)
Vwd1b wd1b 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.1n-edge/2} 0 {t1+width+0.1n+edge/2} {vdd})

* strikes into row 0, connected to the cell's internal nodes by their flattened names
Bstriked 0 striked I = {qd/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
Vstriked striked xr0.d 0
Bstrikea2 0 strikea2 I = {qa2/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
Vstrikea2 strikea2 xr0.a2 0
Bstrikedb 0 strikedb I = {qdb/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
Vstrikedb strikedb xr0.db 0

* timestep breakpoint at the onset, because the behavioural sources set none
Vonset mark 0 PWL(0 0 {t0} 0 {t0+taur} 1)
Ronset mark 0 1meg

* starting states: row 0 the opposite of its first write, the other rows the same as row 0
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

let run = 0

while run < 6
  let charge_d = 0
  let charge_a2 = 0
  let charge_db = 0
  let strike_time = 9.8n
  if run = 0
    set name = case3.d_neg
    let charge_d = -20f
  end
  if run = 1
    set name = case3.a2_neg
    let charge_a2 = -20f
  end
  if run = 2
    set name = case3.db_pos
    let charge_db = 20f
  end
  if run = 3
    set name = case3.db_neg
    let charge_db = -20f
  end
  if run = 4
    set name = case3.d_neg_before_read
    let charge_d = -20f
    let strike_time = 13.5n
  end
  if run = 5
    set name = case3.d_neg_during
    let charge_d = -20f
    let strike_time = 10n
  end
  alterparam qd = $&charge_d
  alterparam qa2 = $&charge_a2
  alterparam qdb = $&charge_db
  alterparam t0 = $&strike_time
  reset
  tran 5p 19n 0 20p

  * state met by the strike, its extremes and the read after it
  let strike_end = strike_time + 2n
  meas tran a1_onset find v(xr0.a1) at=$&strike_time
  meas tran a2_onset find v(xr0.a2) at=$&strike_time
  meas tran d_low min v(xr0.d) from=$&strike_time to=$&strike_end
  meas tran db_high max v(xr0.db) from=$&strike_time to=$&strike_end
  meas tran db_low min v(xr0.db) from=$&strike_time to=$&strike_end
  meas tran a1_high max v(xr0.a1) from=$&strike_time to=$&strike_end
  meas tran a2_high max v(xr0.a2) from=$&strike_time to=$&strike_end
  meas tran a2_low min v(xr0.a2) from=$&strike_time to=$&strike_end
  meas tran d_rise find v(xr0.d) at=14n
  meas tran a1_rise find v(xr0.a1) at=14n
  meas tran a2_rise find v(xr0.a2) at=14n
  meas tran d_end find v(xr0.d) at=18.5n
  meas tran db_end find v(xr0.db) at=18.5n
  let istrike = i(vstriked) + i(vstrikea2) + i(vstrikedb)
  let charge_to = strike_time + 3n
  meas tran charge integ istrike from=$&strike_time to=$&charge_to
  let flip = (d_end lt 0.6) and (db_end gt 0.6)
  let charge_fc = charge * 1e15

  echo "{$name}.flip = $&flip"
  echo "{$name}.a1_at_onset_v = $&a1_onset"
  echo "{$name}.a2_at_onset_v = $&a2_onset"
  echo "{$name}.d_low_v = $&d_low"
  echo "{$name}.db_high_v = $&db_high"
  echo "{$name}.db_low_v = $&db_low"
  echo "{$name}.a1_high_v = $&a1_high"
  echo "{$name}.a2_high_v = $&a2_high"
  echo "{$name}.a2_low_v = $&a2_low"
  echo "{$name}.d_at_read_rise_v = $&d_rise"
  echo "{$name}.a1_at_read_rise_v = $&a1_rise"
  echo "{$name}.a2_at_read_rise_v = $&a2_rise"
  echo "{$name}.d_end_v = $&d_end"
  echo "{$name}.db_end_v = $&db_end"
  echo "{$name}.charge_fc = $&charge_fc"
  let run = run + 1
end
.endc

.end
