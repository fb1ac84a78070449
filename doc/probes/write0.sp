write of 0: a cell storing 1 is written with 0 on a column whose refresh comes before or after the write

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../signoff/hard11t.spice
.temp 27

* levels and edges
.param vdd=1.2 vpp=2.0 vnn=-1.05
.param edge=50p lead=300p hold=100p release=200p width=1.5n

* accesses to row 0: write 1, read, write 0, read, read
.param t1=1n t2=6n t3=11n t4=16n t5=21n

* run switches: refresh3 refreshes before the write of 0, after3 refreshes once it has ended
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
Vwd0 wd0 0 PWL(0 0 {t3-0.5n-edge/2} 0 {t3-0.5n+edge/2} {vdd} {t3+width+0.1n-edge/2} {vdd} {t3+width+0.1n+edge/2} 0)
Vwd1b wd1b 0 PWL(0 {vdd} {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.1n-edge/2} 0 {t1+width+0.1n+edge/2} {vdd})

* starting states: row 0 holds what its first write stores, the other rows the same
.ic v(xr0.d)=1.2 v(xr0.db)=0 v(xr0.a1)=0 v(xr0.a2)=0
.ic v(xr1.d)=1.2 v(xr1.db)=0 v(xr1.a1)=0 v(xr1.a2)=0
.ic v(xr2.d)=1.2 v(xr2.db)=0 v(xr2.a1)=0 v(xr2.a2)=0
.ic v(xr3.d)=1.2 v(xr3.db)=0 v(xr3.a1)=0 v(xr3.a2)=0
.ic v(xr4.d)=1.2 v(xr4.db)=0 v(xr4.a1)=0 v(xr4.a2)=0
.ic v(xr5.d)=1.2 v(xr5.db)=0 v(xr5.a1)=0 v(xr5.a2)=0
.ic v(xr6.d)=1.2 v(xr6.db)=0 v(xr6.a1)=0 v(xr6.a2)=0
.ic v(xr7.d)=1.2 v(xr7.db)=0 v(xr7.a1)=0 v(xr7.a2)=0
.ic v(xr8.d)=1.2 v(xr8.db)=0 v(xr8.a1)=0 v(xr8.a2)=0
.ic v(xr9.d)=1.2 v(xr9.db)=0 v(xr9.a1)=0 v(xr9.a2)=0
.ic v(xr10.d)=1.2 v(xr10.db)=0 v(xr10.a1)=0 v(xr10.a2)=0
.ic v(xr11.d)=1.2 v(xr11.db)=0 v(xr11.a1)=0 v(xr11.a2)=0
.ic v(xr12.d)=1.2 v(xr12.db)=0 v(xr12.a1)=0 v(xr12.a2)=0
.ic v(xr13.d)=1.2 v(xr13.db)=0 v(xr13.a1)=0 v(xr13.a2)=0
.ic v(xr14.d)=1.2 v(xr14.db)=0 v(xr14.a1)=0 v(xr14.a2)=0
.ic v(xr15.d)=1.2 v(xr15.db)=0 v(xr15.a1)=0 v(xr15.a2)=0

.control
set num_threads=1

let run = 0

while run < 2
  if run = 0
    set name = write0.planned
  end
  if run = 1
    set name = write0.moved
  end
  let switch = 1 - run
  alterparam refresh3 = $&switch
  alterparam after3 = $&run
  reset
  tran 5p 21n 0 20p

  * the written cell during and after the write of 0
  meas tran a1_rise find v(xr0.a1) at=11n
  meas tran a1_low min v(xr0.a1) from=10.5n to=12.5n
  meas tran d_low min v(xr0.d) from=11n to=12.5n
  meas tran d_wl_fall find v(xr0.d) at=12.5n
  meas tran bl_write find v(bl) at=12n
  let m3_gate_drain = v(xr0.d) - v(xr0.a1)
  let m3_gate_source = v(vdd) - v(xr0.a1)
  meas tran m3_drain max m3_gate_drain from=10.5n to=12.5n
  meas tran m3_source max m3_gate_source from=10.5n to=12.5n
  meas tran d_end find v(xr0.d) at=20.5n
  meas tran db_end find v(xr0.db) at=20.5n
  let written = (d_end lt 0.6) and (db_end gt 0.6)

  echo "{$name}.written = $&written"
  echo "{$name}.a1_at_wl_rise_v = $&a1_rise"
  echo "{$name}.a1_low_v = $&a1_low"
  echo "{$name}.bl_during_write_v = $&bl_write"
  echo "{$name}.d_low_v = $&d_low"
  echo "{$name}.d_at_wl_fall_v = $&d_wl_fall"
  echo "{$name}.m3_gate_drain_max_v = $&m3_drain"
  echo "{$name}.m3_gate_source_max_v = $&m3_source"
  echo "{$name}.d_end_v = $&d_end"
  echo "{$name}.db_end_v = $&db_end"
  let run = run + 1
end
.endc

.end
