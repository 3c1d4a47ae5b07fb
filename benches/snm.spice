* sopwise read SNM bench
.param supply={vdd}

* supplies, both bitlines at the precharge level, word line on
vdd vdd 0 {supply}
vss vss 0 0
vbl bl 0 {supply}
vblb blb 0 {supply}
vwl wl 0 {supply}

* The clamps only load the held bitlines here, so VCL is a stand-in at 0.6 of the supply.
vcl vcl 0 {0.6*supply}
xdut bl blb wl vcl vdd vss sopwise_cell

* force one storage node at a time through a switched series resistor
vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* Take the sweep's end from the supply source, because {vdd} is not substituted here.
op
let top = v(vdd)
set top = "$&top"

* curve QB of Q
dc vfq 0 $top 2m
wrdata snm_fwd.txt v(xdut.q) v(xdut.qb)

* curve Q of QB
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top 2m
wrdata snm_rev.txt v(xdut.qb) v(xdut.q)
.endc
.end
