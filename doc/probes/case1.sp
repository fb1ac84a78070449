case 1: positive strike on d of an unaccessed cell of the written column, 0.2 ns before the write's wordline

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../signoff/hard11t.spice
.temp 27

* levels and edges
.param vdd=1.2 vpp=2.0 vnn=-1.05
.param edge=50p lead=300p hold=100p release=200p width=1.5n

* strike
.param q=20f taur=20p tauf=200p

* accesses: write 0 into row 5, read row 5, write 1 into row 0, read row 5
.param t1=1n t2=6n t3=11n t4=16n
.param t0=10.8n

* run switches: write3 makes the third access a write, refresh3 refreshes before it,
* after3 refreshes once the write has ended and WCT is high again
.param write3=1 refresh3=1 after3=0
.param tafter=13.2n

* supplies
Vvdd vdd 0 {vdd}

* column of 16 cells on one bitline
Xr0 bl wl0 wlb0 rf rfb wct vdd 0 hard11t
Xr1 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr2 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr3 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr4 bl wlidle wlbidle rf rfb wct vdd 0 hard11t
Xr5 bl wl5 wlb5 rf rfb wct vdd 0 hard11t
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
Vwl5 wl5 0 PWL(0 0
+ {t1-edge/2} 0 {t1+edge/2} {vdd} {t1+width-edge/2} {vdd} {t1+width+edge/2} 0
+ {t2-edge/2} 0 {t2+edge/2} {vdd} {t2+width-edge/2} {vdd} {t2+width+edge/2} 0
+ {t4-edge/2} 0 {t4+edge/2} {vdd} {t4+width-edge/2} {vdd} {t4+width+edge/2} 0)
Vwlb5 wlb5 0 PWL(0 {vdd}
+ {t1-edge/2} {vdd} {t1+edge/2} 0 {t1+width-edge/2} 0 {t1+width+edge/2} {vdd}
+ {t2-edge/2} {vdd} {t2+edge/2} 0 {t2+width-edge/2} 0 {t2+width+edge/2} {vdd}
+ {t4-edge/2} {vdd} {t4+edge/2} 0 {t4+width-edge/2} 0 {t4+width+edge/2} {vdd})
Vwl0 wl0 0 PWL(0 0 {t3-edge/2} 0 {t3+edge/2} {vdd} {t3+width-edge/2} {vdd} {t3+width+edge/2} 0)
Vwlb0 wlb0 0 PWL(0 {vdd} {t3-edge/2} {vdd} {t3+edge/2} 0 {t3+width-edge/2} 0 {t3+width+edge/2} {vdd})

* column refresh, asserted a lead before each wordline and released after it is up
Vrf rf 0 PWL(0 0
+ {t1-lead-edge/2} 0 {t1-lead+edge/2} {vpp} {t1+hold} {vpp} {t1+hold+release} 0
+ {t2-lead-edge/2} 0 {t2-lead+edge/2} {vpp} {t2+hold} {vpp} {t2+hold+release} 0
+ {t3-lead-edge/2} 0 {t3-lead+edge/2} {vpp*refresh3} {t3+hold} {vpp*refresh3} {t3+hold+release} 0
+ {tafter-edge/2} 0 {tafter+edge/2} {vpp*after3} {tafter+lead+hold} {vpp*after3} {tafter+lead+hold+release} 0
+ {t4-lead-edge/2} 0 {t4-lead+edge/2} {vpp} {t4+hold} {vpp} {t4+hold+release} 0)
Vrfb rfb 0 PWL(0 {vdd}
+ {t1-lead-edge/2} {vdd} {t1-lead+edge/2} {vnn} {t1+hold} {vnn} {t1+hold+release} {vdd}
+ {t2-lead-edge/2} {vdd} {t2-lead+edge/2} {vnn} {t2+hold} {vnn} {t2+hold+release} {vdd}
+ {t3-lead-edge/2} {vdd} {t3-lead+edge/2} {vdd+(vnn-vdd)*refresh3} {t3+hold} {vdd+(vnn-vdd)*refresh3} {t3+hold+release} {vdd}
+ {tafter-edge/2} {vdd} {tafter+edge/2} {vdd+(vnn-vdd)*after3} {tafter+lead+hold} {vdd+(vnn-vdd)*after3} {tafter+lead+hold+release} {vdd}
+ {t4-lead-edge/2} {vdd} {t4-lead+edge/2} {vnn} {t4+hold} {vnn} {t4+hold+release} {vdd})

* write control, low on this column from before each write's wordline until after it has fallen
Vwct wct 0 PWL(0 {vdd}
+ {t1-0.5n-edge/2} {vdd} {t1-0.5n+edge/2} 0 {t1+width+0.2n-edge/2} 0 {t1+width+0.2n+edge/2} {vdd}
+ {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} {vdd*(1-write3)} {t3+width+0.2n-edge/2} {vdd*(1-write3)} {t3+width+0.2n+edge/2} {vdd})

* precharge off around every access, driver on for the writes
Vpreb preb 0 PWL(0 0
+ {t1-0.6n-edge/2} 0 {t1-0.6n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0
+ {t2-0.6n-edge/2} 0 {t2-0.6n+edge/2} {vdd} {t2+width+0.1n-edge/2} {vdd} {t2+width+0.1n+edge/2} 0
+ {t3-0.6n-edge/2} 0 {t3-0.6n+edge/2} {vdd} {t3+width+0.1n-edge/2} {vdd} {t3+width+0.1n+edge/2} 0
+ {t4-0.6n-edge/2} 0 {t4-0.6n+edge/2} {vdd} {t4+width+0.1n-edge/2} {vdd} {t4+width+0.1n+edge/2} 0)
Vwd0 wd0 0 PWL(0 0 {t1-0.5n-edge/2} 0 {t1-0.5n+edge/2} {vdd} {t1+width+0.1n-edge/2} {vdd} {t1+width+0.1n+edge/2} 0)
Vwd1b wd1b 0 PWL(0 {vdd} {t3-0.5n-edge/2} {vdd} {t3-0.5n+edge/2} {vdd*(1-write3)} {t3+width+0.1n-edge/2} {vdd*(1-write3)} {t3+width+0.1n+edge/2} {vdd})

* strike into d of row 5, connected to the cell's internal node by its flattened name
Bstrike 0 strike I = {q/(tauf-taur)} * (exp(-max(time-{t0},0)/{tauf}) - exp(-max(time-{t0},0)/{taur}))
Vstrike strike xr5.d 0

* timestep breakpoint at the onset, because the behavioural source sets none
Vonset onset 0 PWL(0 0 {t0} 0 {t0+taur} 1)
Ronset onset 0 1meg

* starting states: row 5 holds what its first write stores, row 0 the opposite of its write,
* the other rows the opposite of row 5
.ic v(xr5.d)=0 v(xr5.db)=1.2 v(xr5.a1)=1.2 v(xr5.a2)=1.2
.ic v(xr0.d)=0 v(xr0.db)=1.2 v(xr0.a1)=1.2 v(xr0.a2)=1.2
.ic v(xr1.d)=1.2 v(xr1.db)=0 v(xr1.a1)=0 v(xr1.a2)=0
.ic v(xr2.d)=1.2 v(xr2.db)=0 v(xr2.a1)=0 v(xr2.a2)=0
.ic v(xr3.d)=1.2 v(xr3.db)=0 v(xr3.a1)=0 v(xr3.a2)=0
.ic v(xr4.d)=1.2 v(xr4.db)=0 v(xr4.a1)=0 v(xr4.a2)=0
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

* run names and switches
compose write3s values 1 0 1
compose refresh3s values 1 1 0
compose after3s values 0 0 1
let run = 0

while run < 3
  if run = 0
    set name = case1.write
  end
  if run = 1
    set name = case1.read
  end
  if run = 2
    set name = case1.moved
  end
  let switch = write3s[run]
  alterparam write3 = $&switch
  let switch = refresh3s[run]
  alterparam refresh3 = $&switch
  let switch = after3s[run]
  alterparam after3 = $&switch
  reset
  tran 5p 21n 0 20p

  * victim state before the strike, at its peak, when WCT returns and after the read
  meas tran a1_onset find v(xr5.a1) at=10.8n
  meas tran a2_onset find v(xr5.a2) at=10.8n
  meas tran wct_onset find v(wct) at=10.8n
  meas tran d_peak max v(xr5.d) from=10.8n to=12.5n
  meas tran db_low min v(xr5.db) from=10.8n to=12.5n
  meas tran a1_wct find v(xr5.a1) at=12.8n
  meas tran a2_wct find v(xr5.a2) at=12.8n
  meas tran d_wct find v(xr5.d) at=12.8n
  meas tran d_end find v(xr5.d) at=20.5n
  meas tran db_end find v(xr5.db) at=20.5n
  meas tran row0_d find v(xr0.d) at=20.5n
  meas tran charge integ i(vstrike) from=10.8n to=13.8n
  let flip = (d_end gt 0.6) and (db_end lt 0.6)
  let charge_fc = charge * 1e15

  echo "{$name}.flip = $&flip"
  echo "{$name}.wct_at_onset_v = $&wct_onset"
  echo "{$name}.a1_at_onset_v = $&a1_onset"
  echo "{$name}.a2_at_onset_v = $&a2_onset"
  echo "{$name}.d_peak_v = $&d_peak"
  echo "{$name}.db_low_v = $&db_low"
  echo "{$name}.d_when_wct_high_v = $&d_wct"
  echo "{$name}.a1_when_wct_high_v = $&a1_wct"
  echo "{$name}.a2_when_wct_high_v = $&a2_wct"
  echo "{$name}.d_end_v = $&d_end"
  echo "{$name}.db_end_v = $&db_end"
  echo "{$name}.row0_d_end_v = $&row0_d"
  echo "{$name}.charge_fc = $&charge_fc"
  let run = run + 1
end
.endc

.end
