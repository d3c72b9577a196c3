* ----------------------------------------------------------------------------
* decap.sp  capacitance and series resistance of the LO decoupling field
* ----------------------------------------------------------------------------

* ---- field biased at the corner's supply, one volt of ac across it -----------
vfield   vddlo 0 dc {vdd} ac 1
vground  vsslo 0 0

xdut vddlo vsslo aldpole_decap

.control
set num_threads=1

* ---- capacitance well below the package resonance --------------------------------
ac lin 1 10meg 10meg
let admittance = -i(vfield)
let c_pf = 1e12*imag(admittance)/(2*pi*10e6)

* ---- series resistance at the package resonance, about 219 MHz -------------------
ac lin 1 219meg 219meg
let impedance = 1/(-i(vfield))
let esr_ohm = real(impedance)

let c_pf = ac1.c_pf
let esr_ohm = ac2.esr_ohm
if c_pf le 0 | esr_ohm le 0
  echo "decap: a measurement failed"
  quit 1
end
print c_pf esr_ohm
.endc

.end
