matched pi attenuator for the noise-figure post
* ----------------------------------------------------------------------
* attenuator.sp  matched pi attenuator between 100 ohm ends
* ----------------------------------------------------------------------

.param loss_db = 6
.param z0      = 100
.param k       = {pwr(10, loss_db/20)}
.param rshunt  = {z0*(k + 1)/(k - 1)}
.param rseries = {z0*(k*k - 1)/(2*k)}

* 290 K
.temp 16.85

* The load is noiseless as well as the source, because the noise figure
* of a two-port leaves out the noise of what follows it.
V1      src 0   dc 0 ac 1
Rsource src in  {z0} noisy=0
Rfirst  in  0   {rshunt}
Rseries in  out {rseries}
Rsecond out 0   {rshunt}
Rload   out 0   {z0} noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 9 1e9 5e9
setplot noise1
wrdata noise.data onoise_spectrum
ac lin 9 1e9 5e9
let h = v(out)/v(src)
wrdata gain.data h
.endc

.end
