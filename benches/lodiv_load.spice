* ----------------------------------------------------------------------------
* lodiv_load.spice  divider loads: four drivers on the mixer
* ----------------------------------------------------------------------------

.subckt lodiv_load vdd vss phase0 phase1 phase2 phase3

* drivers on the mixer's final halves
xdriver0 vdd vss phase0 lob0 aldpole_lodrv
xdriver1 vdd vss phase1 lob1 aldpole_lodrv
xdriver2 vdd vss phase2 lob2 aldpole_lodrv
xdriver3 vdd vss phase3 lob3 aldpole_lodrv

* switch terminals at vcm from an input-device replica
ireplica 0 replica 15u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ecm cm 0 replica 0 1

xmixer rfp rfn lob0 lob1 lob2 lob3 bbip bbin bbqp bbqn vdd vss vdd vss aldpole_mixer
rrfp  cm rfp  5
rrfn  cm rfn  5
rbbip cm bbip 5
rbbin cm bbin 5
rbbqp cm bbqp 5
rbbqn cm bbqn 5

.ends lodiv_load
