SAVIR replica gm bench
* The bench sweeps its own temperature from -40 to 125 C whatever the corner's own.
.include include/dut.sp
.include include/sink_loads.sp

* supply through its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 10
vss vss 0 0
vld vdd vload 0

* PD held low through its driver's resistance
vpd pdsrc 0 0
rpd pdsrc pd 1k

* small-signal current into VGM
iinj 0 vgm dc 0 ac 1

.control
let temps = vector(35)
let gms = vector(35)
let k = 0

* sweep -40 to 125 C in 5 K steps, with 27 C on the grid
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  ac lin 1 1 1
  let temps[k] = $t
  let gms[k] = 1/mag(v(vgm))
  let k = k + 1
end

setplot new
let temp = const.temps
let gm = const.gms
set wr_vecnames
set wr_singlescale
wrdata gm.dat temp gm
.endc
.end
