* sopwise count study with one input low
.lib <CORNERS> tt
.include build/netlists/sopwise_cell.spice
.temp 27

* set the case parameters
.param supply=1.8
.param weight1=1 weight2=1 input1=1 input2=1

* drive the supplies
vdd vdd 0 {supply}
vss vss 0 0

* Drive VCL from an ideal source at 0.65 x VDD. This is a stand-in for the
* default tap until the ladder exists.
vcl vcl 0 {0.65*supply}

* place two rows on one bitline pair
xrow1 bl blb wl1 vcl vdd vss sopwise_cell
xrow2 bl blb wl2 vcl vdd vss sopwise_cell

* Load each bitline with 20 fF. The capacitors stand in for the other rows,
* the wire and the periphery of the column.
cbl bl 0 20f
cblb blb 0 20f

* release the precharge before the pulse
.model precharge_switch sw vt={supply/2} vh=0.1 ron=10 roff=1e12
vprecharge pre 0 pwl(0 {supply} 0.8n {supply} 0.85n 0)
sbl vdd bl pre 0 precharge_switch
sblb vdd blb pre 0 precharge_switch

* pulse the word lines of 1 inputs
vwl1 wl1 0 pwl(0 0 1n 0 1.05n {input1*supply} 2n {input1*supply} 2.05n 0)
vwl2 wl2 0 pwl(0 0 1n 0 1.05n {input2*supply} 2n {input2*supply} 2.05n 0)

* set the stored weights
.ic v(xrow1.q)={weight1*supply} v(xrow1.qb)={supply-weight1*supply}
.ic v(xrow2.q)={weight2*supply} v(xrow2.qb)={supply-weight2*supply}

.control
* run on one thread
set num_threads=1
echo "columns: weight1 weight2 input1 input2 count blb_early_v blb_v bl_v rail_ua kept"

* loop over weights and inputs
foreach w1 0 1
  foreach w2 0 1
    foreach in1 0 1
      foreach in2 0 1

        * simulate one case
        alterparam weight1=$w1
        alterparam weight2=$w2
        alterparam input1=$in1
        alterparam input2=$in2
        reset
        tran 2p 2.6n

        * sample BLB 0.3 ns past the word-line 50 % point
        meas tran blb_early find v(blb) at=1.325n

        * sample the pulse end
        meas tran blb_end find v(blb) at=2n
        meas tran bl_end find v(bl) at=2n
        meas tran vcl_current find i(vcl) at=2n
        let rail_ua = -1e6 * vcl_current

        * judge the kept data
        meas tran q1_after find v(xrow1.q) at=2.6n
        meas tran q2_after find v(xrow2.q) at=2.6n
        meas tran supply_after find v(vdd) at=2.6n
        let kept_threshold = supply_after / 2
        let kept = ((q1_after gt kept_threshold) eq $w1) and ((q2_after gt kept_threshold) eq $w2)

        * print the case line
        let count = $w1 * $in1 + $w2 * $in2
        echo "CASE $w1 $w2 $in1 $in2 $&count $&blb_early $&blb_end $&bl_end $&rail_ua $&kept"
        destroy all
      end
    end
  end
end
.endc
.end
