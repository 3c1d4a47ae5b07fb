* sopwise read SNM bench
.param supply={vdd}

* Bias the cell for a read
vdd vdd 0 {supply}
vss vss 0 0
vbl bl 0 {supply}
vblb blb 0 {supply}
vwl wl 0 {supply}

* Hold VCL at a stand-in of 0.6 of the supply, because the clamps only load the held bitlines here.
vcl vcl 0 {0.6*supply}

* Place the cell
xdut bl blb wl vcl vdd vss sopwise_cell

* Force one storage node at a time through a series resistor that the alter
* commands switch between 1 mOhm and 1 TOhm, so that one netlist serves both sweeps.
vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e12

.control
* Write named columns on one sweep scale
set wr_singlescale
set wr_vecnames

* Take the sweep's end from the supply source, because {vdd} is not substituted here.
op
let top = v(vdd)
set top = "$&top"

* Sweep Q, write QB
dc vfq 0 $top 2m
wrdata snm_fwd.txt v(xdut.q) v(xdut.qb)

* Sweep QB, write Q
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top 2m
wrdata snm_rev.txt v(xdut.qb) v(xdut.q)
.endc
.end
