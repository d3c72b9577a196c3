* ----------------------------------------------------------------------------
* lodiv_cell.sp  divider toggle limit, first driver stages as loads
* ----------------------------------------------------------------------------

.param fclock = 1.8e9
.param tedge  = 40p

* ---- supply, clocks through 50 ohm -------------------------------------------
vsupply  vdd 0 {vdd}
vground  vss 0 0
vckp     ckp_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
vckn     ckn_source 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
rckp     ckp_source ckp 50
rckn     ckn_source ckn 50

xdivider vdd vss ckp ckn phase0 phase1 phase2 phase3 aldpole_lodiv

* ---- loads: one driver input stage a phase, P 30 um and N 24 um, output open ----
xp0 stage0 phase0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
xn0 stage0 phase0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
xp1 stage1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
xn1 stage1 phase1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
xp2 stage2 phase2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
xn2 stage2 phase2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
xp3 stage3 phase3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
xn3 stage3 phase3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(ckp) v(ckn) v(xdivider.i) v(xdivider.q)

.control
set num_threads=1

* ---- latch delay at the 1.8 GHz clock: clock at the pin to output, both edges ----
tran 1p 14n 0 5p
let clock = 1.8e9
let half  = 0.5*v(vdd)[0]
let delays = vector(4)
let failed = 0
foreach cycle 11 12
  let td_master = -1
  let td_slave  = -1
  let mark = ($cycle - 0.5)/clock
  meas tran td_master trig v(ckp) val=$&half rise=1 td=$&mark targ v(xdivider.i) val=$&half cross=1 td=$&mark
  let mark = $cycle/clock
  meas tran td_slave trig v(ckn) val=$&half rise=1 td=$&mark targ v(xdivider.q) val=$&half cross=1 td=$&mark
  if td_master le 0 | td_slave le 0
    let failed = 1
  end
  let delays[2*($cycle - 11)]   = td_master
  let delays[2*($cycle - 11)+1] = td_slave
end
set latch_failed = 0
if failed gt 0
  echo "lodiv_cell: no latch output follows its clock edge at 1.8 GHz"
  set latch_failed = 1
else
  let latch_delay_ps = 1e12*vecmax(delays)
  set latch_delay = "$&latch_delay_ps"
end

* ---- toggle limit: rising clock frequency until I and Q stop dividing cleanly ----
* Each point runs 24 clock periods and judges the last 14 (7 LO periods):
* 7 rises of I and of Q, full swing, I rising while Q is low and Q rising
* while I is high, and I xor Q high for half the time (quadrature).
set fmax = 0
set going = 1
foreach f 1.6e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9 4.2e9 4.4e9 4.6e9 4.8e9 5.0e9
  if $going = 1
    alterparam fclock = $f
    reset
    let tstop = 24/$f
    tran 1p $&tstop 0 5p
    let stop     = 24/$f
    let supply   = v(vdd)[0]
    let n        = length(time)
    let window   = time ge (10/$f)
    let later    = window[1,n-1]
    let high_i   = v(xdivider.i) gt 0.5*supply
    let high_q   = v(xdivider.q) gt 0.5*supply
    let rise_i   = (high_i[1,n-1] - high_i[0,n-2]) gt 0
    let rise_q   = (high_q[1,n-1] - high_q[0,n-2]) gt 0
    let count_i  = mean(rise_i*later)*length(later)
    let count_q  = mean(rise_q*later)*length(later)
    let order    = mean(rise_i*later*high_q[1,n-1] + rise_q*later*(1 - high_i[1,n-1]))*length(later)
    let top_i    = vecmax(v(xdivider.i)*window)
    let top_q    = vecmax(v(xdivider.q)*window)
    let bottom_i = vecmin(v(xdivider.i) + 2*supply*(1 - window))
    let bottom_q = vecmin(v(xdivider.q) + 2*supply*(1 - window))
    let apart    = high_i ne high_q
    let start    = 10/$f
    let quadrature = -1
    meas tran quadrature avg apart from=$&start to=$&stop
    let pass = (abs(count_i - 7) lt 0.5) & (abs(count_q - 7) lt 0.5) & (order lt 0.5) & (top_i gt 0.9*supply) & (top_q gt 0.9*supply)
    let pass = pass & (bottom_i lt 0.1*supply) & (bottom_q lt 0.1*supply)
    let pass = pass & (quadrature gt 0.4) & (quadrature lt 0.6)
    echo "clock $f Hz: rises $&count_i $&count_q, order errors $&order, I $&bottom_i to $&top_i V, Q $&bottom_q to $&top_q V, quadrature $&quadrature"
    if pass
      set fmax = $f
    else
      set going = 0
    end
  end
end

if $going = 1
  echo "lodiv_cell: the divider still divides at the last clock of the list"
end
if $fmax = 0
  echo "lodiv_cell: no clock of the list is divided cleanly"
end
let fmax_ghz = $fmax/1e9
print fmax_ghz
if $latch_failed = 1
  quit 1
end
let latch_delay_ps = $latch_delay
print latch_delay_ps
.endc

.end
