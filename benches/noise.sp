* Input-referred noise of the follower
.include circuit/buffer.spice
.param low_power=0 cload=4p vin={vdd/2}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* The source resistance is kept noiseless so that the figure is the buffer's own.
vin src 0 dc {vin} ac 1
rin src inp 1k noisy=0

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
noise v(out) vin lin 1 100k 100k
setplot noise1
let density_nv = inoise_spectrum * 1e9
print density_nv

* Sweep the density for the datasheet plot. The figure above keeps its own
* single-point analysis, so this sweep feeds only the plot.
noise v(out) vin dec 10 100 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
