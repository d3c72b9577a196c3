* ----------------------------------------------------------------------------
* lodrv.sp  LO driver edges into its phase's two final halves
* ----------------------------------------------------------------------------

.param fclock = 1.8e9
.param tramp  = 100p

* ---- supply; active-low 25% phase pulses at fclock/2 -------------------------
* The ramps stand for the edges of the divider's gating NAND, pbK.
vsupply  vdd 0 {vdd}
vground  vss 0 0
vin      in  0 pulse({vdd} 0 0.5n {tramp} {tramp} {0.5/fclock-tramp} {2/fclock})

xdut vdd vss in out aldpole_lodrv

* ---- load: the two final halves of one phase, each on a mixer switch ----------
* The halves are the mixer's 243/81 um inverters; each drives a 240 um switch
* whose terminals sit at the switch common mode, so the halves' inputs see
* their Miller capacitance as in the mixer.
ireplica 0 replica 15u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ecm cm 0 replica 0 1

xp1 gate1 out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=243 nf=54 ad=35.235 as=36.54 pd=258.66 ps=268.24
+ nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 mult=1 m=1
xn1 gate1 out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=81 nf=18 ad=11.745 as=13.05 pd=86.22 ps=95.8
+ nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 mult=1 m=1
xs1 cm gate1 cm cm sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1
xp2 gate2 out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=243 nf=54 ad=35.235 as=36.54 pd=258.66 ps=268.24
+ nrd=0.001193 nrs=0.001193 sa=0 sb=0 sd=0 mult=1 m=1
xn2 gate2 out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=81 nf=18 ad=11.745 as=13.05 pd=86.22 ps=95.8
+ nrd=0.00358 nrs=0.00358 sa=0 sb=0 sd=0 mult=1 m=1
xs2 cm gate2 cm cm sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
+ nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 m=1

.save v(in) v(out) v(vdd)

.control
set num_threads=1

* ---- three LO periods, then the edges of the fourth ------------------------------
tran 1p 5.5n 0 5p
let period = 2/1.8e9
let start  = 0.5n + 3*period
let low    = 0.1*v(vdd)[0]
let high   = 0.9*v(vdd)[0]

let fall = -1
let rise = -1
meas tran fall trig v(out) val=$&high fall=1 td=$&start targ v(out) val=$&low fall=1 td=$&start
meas tran rise trig v(out) val=$&low rise=1 td=$&start targ v(out) val=$&high rise=1 td=$&start
if fall le 0 | rise le 0
  echo "lodrv: a measurement failed"
  quit 1
end

let fall_ps = 1e12*fall
let rise_ps = 1e12*rise
print fall_ps rise_ps
.endc

.end
