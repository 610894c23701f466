* STEDRA integrator loops in place, double injection
.include benches/fixtures.spice
.include circuits/integrator.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrail rail 0 1.8
xibias ibias rail 0 bench_ibias
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k
von on 0 {dvdd}
voff off 0 0

* BIAS AND INTEGRATORS, RUNNING
xbias ibias vbp vbn nref vcm on off avdd 0 cvb_bias
xint1 inp inn s1p s1n g1p g1n x1p x1n c1s c1g d1p d1n vbp vbn nref vcm off off avdd 0 integrator
+ rin_l=200.05 rdac_l=200.05 cint_w=56.1 rnull_l=4
xint2 x1p x1n s2p s2n g2p g2n x2p x2n c2s c2g d2p d2n vbp vbn nref vcm off off avdd 0 integrator2
+ rin_l=300.58 arm_l=149.79 mid_l=22.55 rz_l=25.29 cz_w=9.9 cint_w=25.88
xres x2p x2n s1p s1n 0 resonator arm_l=61.85 mid_l=106.6

* COMPARATOR AS THE SECOND INTEGRATOR'S LOAD, HELD IN RESET
xcmp x2p x2n off off d d_n avdd 0 comparator

* INPUT AND DAC NODES AT MID-SCALE
* The DAC nodes see the switch resistance of each DAC.
vmid mid 0 0.55
xsrcp inp mid bench_source
xsrcn inn mid bench_source
rd1p mid d1p 100
rd1n mid d1n 100
rd2p mid d2p 1k
rd2n mid d2n 1k

* TRIM GATES HELD AT THE CM NULL
* The control section sweeps each trim gate and holds it where its CM integrator delivers no
* current. The CMFB loop is closed at DC only through that integrator, so a loop of the wrong sign
* would otherwise rail the trim gate at the operating point and show no loop gain. A loop of the
* right sign sits at the null anyway. The inductors take the sources out of the loop above DC.
* The trim gate is reached by its inner net name, so a drawn OTA must keep VBL as a label.
vtrim1 trim1 0 dc 0.68
vtrim2 trim2 0 dc 0.68
ltrim1 xint1.xota.vbl trim1 1g
ltrim2 xint2.xota.vbl trim2 1g

* LOOP BREAKS
* A series source and a shunt current source between each summing node and its OTA input, and
* between each CMFB average and its sense gate. The inductors close the differential loops at DC
* only, so the operating point is the converting one.
vzc1 c1g c1s dc 0 ac 0
izc1 0 c1s dc 0 ac 0
vzc2 c2g c2s dc 0 ac 0
izc2 0 c2s dc 0 ac 0
vz1p g1p s1p dc 0 ac 0
vz1n g1n s1n dc 0 ac 0
iz1p 0 s1p dc 0 ac 0
iz1n 0 s1n dc 0 ac 0
vz2p g2p s2p dc 0 ac 0
vz2n g2n s2n dc 0 ac 0
iz2p 0 s2p dc 0 ac 0
iz2n 0 s2n dc 0 ac 0
ldc1p x1n s1p 1g
ldc1n x1p s1n 1g
ldc2p x2n s2p 1g
ldc2n x2p s2n 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NULL SEARCH
* Two coarse passes and a fine one, because each integrator's null moves with the other's trim
* gate, by about a quarter of its change at ff.
* The coarse sweep stays inside the trim's linear range. Near either rail the integrator's output
* stage saturates, and its current crosses zero again with the input unbalanced.
* A failed meas keeps the old value, so null is first set to 0 V. A failed search then holds the
* trim gate far from its null, and the post's check rejects it.
foreach pass 1 2
  foreach stage 2 1
    dc vtrim{$stage} 0.4 0.9 0.01
    let null = 0
    meas dc null when i(vtrim{$stage})=0 > /dev/null
    alter @vtrim{$stage}[dc] = null
  end
end
foreach stage 2 1
  let low = @vtrim{$stage}[dc] - 0.01
  let high = @vtrim{$stage}[dc] + 0.01
  dc vtrim{$stage} $&low $&high 0.001
  let null = 0
  meas dc null when i(vtrim{$stage})=0 > /dev/null
  alter @vtrim{$stage}[dc] = null
end

* HELD POINT FOR THE POST
let held = @vtrim1[dc]
dc vtrim1 $&held $&held 1
wrdata stability_null.txt v(trim1) v(trim2) i(vtrim1) i(vtrim2)

* INJECTIONS
foreach stage 1 2
  alter @vz{$stage}p[acmag]=1
  alter @vz{$stage}n[acmag]=1
  alter @vz{$stage}n[acphase]=180
  ac dec 20 100 1g
  wrdata stability_{$stage}_dm_v.txt v(g{$stage}p) v(g{$stage}n) v(s{$stage}p) v(s{$stage}n) v(x{$stage}p) v(x{$stage}n) i(vz{$stage}p) i(vz{$stage}n)
  alter @vz{$stage}p[acmag]=0
  alter @vz{$stage}n[acmag]=0
  alter @iz{$stage}p[acmag]=1
  alter @iz{$stage}n[acmag]=1
  alter @iz{$stage}n[acphase]=180
  ac dec 20 100 1g
  wrdata stability_{$stage}_dm_i.txt v(g{$stage}p) v(g{$stage}n) v(s{$stage}p) v(s{$stage}n) v(x{$stage}p) v(x{$stage}n) i(vz{$stage}p) i(vz{$stage}n)
  alter @iz{$stage}p[acmag]=0
  alter @iz{$stage}n[acmag]=0

  alter @vzc{$stage}[acmag]=1
  ac dec 20 100 1g
  wrdata stability_{$stage}_cm_v.txt v(c{$stage}g) v(c{$stage}s) i(vzc{$stage})
  alter @vzc{$stage}[acmag]=0
  alter @izc{$stage}[acmag]=1
  ac dec 20 100 1g
  wrdata stability_{$stage}_cm_i.txt v(c{$stage}g) v(c{$stage}s) i(vzc{$stage})
  alter @izc{$stage}[acmag]=0
end
.endc
.end
