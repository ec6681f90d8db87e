* geode-vref model bench: output noise and output impedance of the whole reference in one mode and code
.include bench/pins.spice
.include bench/guess.spice
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12

* A unit AC current into VREF reads the output impedance with the 10 pF load in place.
IOUT 0 VREF dc 0 ac 0

.control
set sqrnoise=0
op
let kick = v(xdut.xstart.enable) - 0.5*v(vdd)
echo "operating $&v(vref) $&kick"

* Sparse, not KLU, which breaks .noise.
noise v(vref) vsup dec 20 0.1 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot const

alter @vsup[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1 100meg
let impedance = mag(v(vref))
wrdata impedance.txt impedance
.endc
.end
