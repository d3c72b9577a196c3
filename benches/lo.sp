* ----------------------------------------------------------------------------
* lo.sp  LO chain into mixer switch gates, 1.8 GHz clock
* ----------------------------------------------------------------------------

.include spice/aldpole_lo.spice

.param fclock = 1.8e9
.param tedge  = 40p
.param tramp  = 1n

* ---- clock port at its limits -------------------------------------------------
* skew delays ckn against the complement of ckp; duty is ckp's high share
.param skew = 0
.param duty = 0.5

* ---- supply from power-up, clocks through 50 ohm ----------------------------
vsupply  vdd 0 pwl(0 0 {tramp} {vdd})
vground  vss 0 0
vckp     ckp_source 0 pulse(0 {vdd} 100p {tedge} {tedge} {duty/fclock-tedge} {1/fclock})
vckn     ckn_source 0 pulse({vdd} 0 {100p+skew} {tedge} {tedge} {0.5/fclock-tedge} {1/fclock})
rckp     ckp_source ckp 50
rckn     ckn_source ckn 50

xlo vdd vss ckp ckn lob0 lob1 lob2 lob3 aldpole_lo

* ---- switch common mode: replica of the amplifier input device ---------------
* The buffer keeps the gate kick-back of the switches off the replica, as the
* mixer's baseband capacitors do in the receiver.
ireplica 0 replica 15u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ecm cm 0 replica 0 1

* ---- threshold of an on switch with its source at the common mode ------------
* Same geometry as a mixer switch (48 fingers of 5 um, body at its source as in
* the mixer's isolated p-wells): the kit bins lvt devices
* by finger width, so the threshold follows the finger.
vgate    gate_on 0 {vdd}
xthreshold cm gate_on cm cm sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1

* ---- the mixer as load, every switch terminal at vcm -------------------------
xmixer rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vdd vss vdd vss aldpole_mixer
rrfp  cm rfp  5
rrfn  cm rfn  5
rbbip cm bbip 5
rbbin cm bbin 5
rbbqp cm bbqp 5
rbbqn cm bbqn 5

.save v(cm) v(vdd) i(vsupply)
+     v(xmixer.lo0p) v(xmixer.lo0n) v(xmixer.lo1p) v(xmixer.lo1n)
+     v(xmixer.lo2p) v(xmixer.lo2n) v(xmixer.lo3p) v(xmixer.lo3n)

.control
set num_threads=1

* ---- switch threshold from the operating point --------------------------------
op
let vcm_v        = v(cm)
let vth_switch_v = @m.xthreshold.msky130_fd_pr__nfet_01v8_lvt[vth]
let threshold    = vcm_v + vth_switch_v
print vcm_v vth_switch_v

* ---- power-up, then three LO periods in steady state ---------------------------
tran 1p 12.5n 0 5p
let threshold = op1.threshold
let period  = 2/1.8e9
let quarter = period/4
let start   = 8n
let stop    = start + 3*period

let supply = -1
meas tran supply find v(vdd) at=10n
let low  = 0.1*supply
let high = 0.9*supply

* ---- which gates pulse: a gate whose pulse never crosses the threshold in the
* window (a phase lost in the divider or a driver) has no edges to measure. It is
* counted out of pulsed_gates, which the row lo_pulses holds at all eight, and
* drops out of the spacings, widths and edges below, so that the run still prints
* what the other phases do. A run in which no gate pulses stops.
let pulsed       = vector(8)
let pulsed_gates = 0
let gate         = 0
foreach k 0 1 2 3
  foreach side p n
    let up   = -1
    let down = -1
    meas tran up when v(xmixer.lo{$k}{$side})=$&threshold rise=1 from=$&start
    if up gt 0
      meas tran down when v(xmixer.lo{$k}{$side})=$&threshold fall=1 from=$&up
    end
    if up gt 0 & down gt up
      let pulsed[$&gate] = 1
      let pulsed_gates   = pulsed_gates + 1
    else
      let pulsed[$&gate] = 0
    end
    let gate = gate + 1
  end
end
if pulsed_gates lt 1
  echo "lo: no switch gate crosses the threshold"
  quit 1
end

* adjacent phases at the eight switch gates: the rise of either gate of the next
* phase against the fall of either gate of this one, at the threshold, signed so
* that an overlap reads negative. Slots of a missing gate keep a spacing of +1 s
* for the least and -1 s for the largest, so that neither figure reads them.
let spacing_least   = vector(16)*0 + 1
let spacing_largest = vector(16)*0 - 1
let width   = vector(8)*0
let edges   = vector(16)*0
let failed  = 0
let slot    = 0
let gate    = 0
foreach k 0 1 2 3
  if $k = 3
    let following = 0
  else
    let following = $k + 1
  end
  foreach side p n
    let here = pulsed[$&gate]
    if here gt 0
      let up = -1
      let down = -1
      let edge_rise = -1
      let edge_fall = -1
      meas tran up when v(xmixer.lo{$k}{$side})=$&threshold rise=1 from=$&start
      meas tran down when v(xmixer.lo{$k}{$side})=$&threshold fall=1 from=$&up
      let search = down - quarter
      let next_gate = 2*following
      foreach other p n
        let there = pulsed[$&next_gate]
        if there gt 0
          let next_up = -1
          meas tran next_up when v(xmixer.lo{$&following}{$other})=$&threshold rise=1 from=$&search
          if next_up lt 0
            let failed = 1
          end
          let spacing_least[$&slot]   = next_up - down
          let spacing_largest[$&slot] = next_up - down
        end
        let slot      = slot + 1
        let next_gate = next_gate + 1
      end
      let before_up = up - quarter
      let before_down = down - quarter
      meas tran edge_rise trig v(xmixer.lo{$k}{$side}) val=$&low rise=1 td=$&before_up targ v(xmixer.lo{$k}{$side}) val=$&high rise=1 td=$&before_up
      meas tran edge_fall trig v(xmixer.lo{$k}{$side}) val=$&high fall=1 td=$&before_down targ v(xmixer.lo{$k}{$side}) val=$&low fall=1 td=$&before_down
      if up lt 0 | down lt 0 | edge_rise lt 0 | edge_fall lt 0
        let failed = 1
      end
      let width[$&gate]     = down - up
      let rising            = 2*gate
      let falling           = 2*gate + 1
      let edges[$&rising]   = edge_rise
      let edges[$&falling]  = edge_fall
    else
      let slot = slot + 2
    end
    let gate = gate + 1
  end
end

let supply_current = 1
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
if supply lt 0 | supply_current gt 0
  let failed = 1
end
if failed gt 0
  echo "lo: a measurement failed"
  quit 1
end

let min_gap_ps  = 1e12*vecmin(spacing_least)
let gap_pct     = 100*max(0, vecmax(spacing_largest))/period
let edge_ps     = 1e12*vecmax(edges)
let lo_power_mw = -1e3*supply*supply_current
let duty_pct    = 100*vecmin(width)/period
let vth_switch_v = op1.vth_switch_v
print vth_switch_v min_gap_ps gap_pct edge_ps lo_power_mw duty_pct pulsed_gates
.endc

.end
