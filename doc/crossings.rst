.. --------------------------------------------------------------------------
.. crossings.rst   blocks and whole circuit at the crossing corners
.. --------------------------------------------------------------------------

Crossing corners
================

1 Corners
---------

The sign-off corners move process, passives, supply and temperature
together: slow_cold is ss with wcs resistors and capacitors at 1.08 V and
-20 C, and fast_hot is ff with bcs passives at 1.32 V and 85 C. The
crossing corners pair them the other way, as the specification's ranges
allow. They are defined in ``benches/crossings.toml``, outside ``signoff/``,
so no sign-off run simulates them.

The corners are listed below.

============== ======= ======================== ===== ====== ======
Corner         MOS     Resistors and capacitors HBT   VDD    Temp.
============== ======= ======================== ===== ====== ======
typical        tt      typical                  typ.  1.20 V 27 C
slow_cold_high ss      wcs                      wcs   1.32 V -20 C
fast_hot_low   ff      bcs                      bcs   1.08 V 85 C
slow_cold_bcs  ss      bcs                      wcs   1.08 V -20 C
fast_hot_wcs   ff      wcs                      bcs   1.32 V 85 C
============== ======= ======================== ===== ====== ======

2 Runs
------

``make crossings`` runs each configuration and bench pair of the make
variable CROSSINGS once at typical and at each crossing corner. For each
pair it writes a copy of the configuration with the crossing corners
appended into the run folder (CROSSINGS_OUT, build/crossings by default) and
runs ``signoff sim`` on it with ``--samples 0 -j 1``. A pair may name any
configuration of the project, of any kind, so a leaf's own configuration is
added as one more entry (for example ``signoff/fold.toml:fold``). Arguments
of one bench go in ``crossing_args_BENCH``. A failed pair fails the target
after the other pairs have run.

The pairs are listed below.

================================ ============= ==================================================
Configuration                    Bench         Prints
================================ ============= ==================================================
benches/blocks/blocks.toml       gm_code       tail current and pair gm at every code
benches/blocks/blocks.toml       review_op     core operating points at the edge and peak codes
benches/blocks/blocks.toml       review_ac     fold-node share at 2.4 and 2.5 GHz, follower gain
benches/blocks/blocks.toml       review_filter tail filter corner at every sel
benches/crossings_circuit.toml   crossing      whole circuit, five single cases, pair margins
================================ ============= ==================================================

The crossing bench is the shortest whole-circuit run. It holds the band
bench's case at RF phase 45 degrees with a 50 MHz and a 2.5 GHz LO
(on_50mhz_mv, on_2500mhz_mv) and the zero bench's quiet case and two ripple
cases at 2.4 GHz (offset_mv without mismatch, and psr_mv), each at sel 0
and a 4 MHz window. The ripple cases put 30 mV at 50 MHz on VDD, at 0 and
90 degrees. They run at the quiet case's step bound rather than the zero
bench's wider one, so that psr_mv compares runs on the same steps.

Every case of the crossing bench also records the saturation margin of
both pair devices (V_SD less the model's saturation voltage) at each time
step. The devices are read by their schematic names, so the bench runs on
the core's schematic (``crossing_args_crossing = --schematic``), and a run
on the extracted core fails. pair_opening_margin is the smallest margin of
either device over the window's first two clock cycles, from the first
rising clock edge after rst_n rises, and pair_end_margin the same over the
window's last two cycles. Each is the smallest over all five cases, the
ripple cases included. Because they come from the transient, they include
the swing at the LO rate that an operating point leaves out.

review_op and review_ac take their codes from the coefficient table (edge
code 2, peak code 31). review_op also prints the V_DS and saturation margin
of the fold's series switches, which are in triode over the window at every
corner.

The figures below come from ``make crossings`` with
CROSSINGS_OUT=build/work/modes/crossings2 and CROSSING_JOBS=2, on the
schematic, with the quad at 6/0.13 um (2 fingers), the windowed fold sinks
at 20/1 um and no wire estimate on the fold and tail nodes. The
whole-circuit cases took 724 s of CPU over the five corners and the block
runs a few seconds.

3 Whole circuit
---------------

The crossing bench gave the figures below (mV).

============= ======= ============== ============ ============= ============
Figure        typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
============= ======= ============== ============ ============= ============
on_50mhz_mv     46.23          50.15        43.28         53.02        40.81
on_2500mhz_mv   40.00          42.19        40.02         48.69        34.29
offset_mv      0.0062         0.0051       0.0073         0.007       0.0054
start_mv        2.835          2.624        2.753         3.288        2.334
============= ======= ============== ============ ============= ============

The same run with the step and reltol halved (``BHANU_CONVERGENCE=1 make
crossings CROSSINGS=benches/crossings_circuit.toml:crossing``) agreed within
0.48% on every output, the largest difference at 2.5 GHz.

4 Blocks
--------

Figures ending in _ua are in uA, _ms in mS and _mhz in MHz. Voltages,
margins (V_DS less the model's saturation voltage) and end_level are in V.
share, eta and follower_gain are ratios.

review_op gave the operating points below. start and end are the loads at
VDD and at the end-of-window level.

========================== ======= ============== ============ ============= ============
Figure                     typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
========================== ======= ============== ============ ============= ============
quad_cm_ua                   52.02          48.28        54.82         45.16        57.85
cm_drop                      0.260          0.241        0.274         0.226        0.289
end_level                    0.915          1.054        0.781         0.829        1.006
edge_start_load              1.200          1.320        1.080         1.080        1.320
edge_start_tail_ua           55.32          56.94        54.98         52.25        58.26
edge_start_tail_vsd          0.287          0.295        0.279         0.227        0.349
edge_start_tail_vdsat        0.128          0.112        0.148         0.111        0.149
edge_start_tail_margin       0.159          0.183        0.131         0.117        0.200
edge_start_pair_vsd          0.550          0.728        0.367         0.562        0.526
edge_start_pair_vdsat        0.140          0.118        0.165         0.117        0.165
edge_start_pair_margin       0.410          0.610        0.203         0.445        0.362
edge_start_fold_node         0.363          0.297        0.434         0.291        0.445
edge_start_sink_vds          0.304          0.260        0.335         0.215        0.391
edge_start_windowed_ua       29.88          28.96        31.15         25.56        34.00
edge_start_windowed_vdsat    0.139          0.120        0.164         0.118        0.165
edge_start_windowed_margin   0.165          0.139        0.172         0.097        0.226
edge_start_fixed_ua          49.54          48.05        50.62         46.81        51.76
edge_start_fixed_vdsat       0.150          0.129        0.176         0.129        0.176
edge_start_fixed_margin      0.154          0.130        0.160         0.086        0.216
edge_start_quad_vds          0.837          1.023        0.646         0.789        0.875
edge_start_quad_vdsat        0.146          0.124        0.170         0.126        0.166
edge_start_quad_margin       0.691          0.899        0.477         0.663        0.709
edge_end_load                0.915          1.054        0.781         0.829        1.006
edge_end_tail_ua             55.33          56.95        54.99         52.26        58.27
edge_end_tail_vsd            0.288          0.295        0.280         0.228        0.349
edge_end_tail_vdsat          0.128          0.112        0.148         0.111        0.149
edge_end_tail_margin         0.160          0.184        0.132         0.117        0.201
edge_end_pair_vsd            0.564          0.737        0.388         0.572        0.544
edge_end_pair_vdsat          0.140          0.118        0.164         0.117        0.165
edge_end_pair_margin         0.425          0.620        0.223         0.455        0.379
edge_end_fold_node           0.348          0.287        0.413         0.280        0.427
edge_end_sink_vds            0.292          0.251        0.323         0.208        0.376
edge_end_windowed_ua         29.65          28.77        30.93         25.41        33.72
edge_end_windowed_vdsat      0.139          0.120        0.164         0.118        0.165
edge_end_windowed_margin     0.153          0.131        0.159         0.090        0.210
edge_end_fixed_ua            49.26          47.81        50.36         46.62        51.44
edge_end_fixed_vdsat         0.150          0.129        0.176         0.129        0.176
edge_end_fixed_margin        0.143          0.122        0.147         0.079        0.200
edge_end_quad_vds            0.567          0.766        0.368         0.549        0.579
edge_end_quad_vdsat          0.152          0.128        0.177         0.131        0.172
edge_end_quad_margin         0.415          0.639        0.192         0.419        0.407
peak_start_load              1.200          1.320        1.080         1.080        1.320
peak_start_tail_ua           156.5          161.9        154.3         146.9        165.3
peak_start_tail_vsd          0.228          0.243        0.213         0.176        0.281
peak_start_tail_vdsat        0.157          0.141        0.177         0.138        0.179
peak_start_tail_margin       0.071          0.102        0.035         0.038        0.102
peak_start_pair_vsd          0.610          0.780        0.435         0.610        0.597
peak_start_pair_vdsat        0.161          0.138        0.185         0.137        0.186
peak_start_pair_margin       0.449          0.641        0.250         0.473        0.411
peak_start_fold_node         0.362          0.298        0.432         0.294        0.442
peak_start_sink_vds          0.270          0.236        0.287         0.178        0.356
peak_start_windowed_ua       81.77          81.58        82.91         71.79        90.67
peak_start_windowed_vdsat    0.177          0.155        0.206         0.151        0.209
peak_start_windowed_margin   0.094          0.081        0.082         0.027        0.147
peak_start_fixed_ua          48.72          47.41        49.60         45.76        51.06
peak_start_fixed_vdsat       0.150          0.129        0.176         0.129        0.176
peak_start_fixed_margin      0.120          0.107        0.112         0.049        0.181
peak_start_quad_vds          0.838          1.022        0.648         0.786        0.878
peak_start_quad_vdsat        0.147          0.123        0.170         0.125        0.167
peak_start_quad_margin       0.691          0.899        0.478         0.662        0.711
peak_end_load                0.915          1.054        0.781         0.829        1.006
peak_end_tail_ua             156.5          162.0        154.4         147.0        165.3
peak_end_tail_vsd            0.229          0.243        0.214         0.177        0.282
peak_end_tail_vdsat          0.157          0.141        0.177         0.138        0.179
peak_end_tail_margin         0.071          0.102        0.036         0.038        0.103
peak_end_pair_vsd            0.624          0.789        0.455         0.620        0.614
peak_end_pair_vdsat          0.160          0.138        0.185         0.137        0.186
peak_end_pair_margin         0.463          0.650        0.270         0.484        0.428
peak_end_fold_node           0.348          0.288        0.411         0.283        0.424
peak_end_sink_vds            0.260          0.229        0.277         0.173        0.342
peak_end_windowed_ua         81.34          81.21        82.51         71.51        90.15
peak_end_windowed_vdsat      0.177          0.155        0.206         0.151        0.209
peak_end_windowed_margin     0.083          0.073        0.071         0.022        0.133
peak_end_fixed_ua            48.47          47.20        49.38         45.60        50.77
peak_end_fixed_vdsat         0.150          0.129        0.176         0.129        0.176
peak_end_fixed_margin        0.110          0.099        0.101         0.043        0.166
peak_end_quad_vds            0.567          0.765        0.370         0.546        0.582
peak_end_quad_vdsat          0.152          0.127        0.177         0.129        0.173
peak_end_quad_margin         0.416          0.638        0.192         0.417        0.409
========================== ======= ============== ============ ============= ============

review_ac gave the figures below at the peak code.

==================== ======= ============== ============ ============= ============
Figure               typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
==================== ======= ============== ============ ============= ============
quad_cm_ua             51.82          48.10        54.60         45.02        57.59
cm_drop                0.259          0.240        0.273         0.225        0.288
end_level              0.916          1.054        0.782         0.830        1.007
follower_if            0.531          0.591        0.482         0.389        0.684
follower_sink_vdsat    0.153          0.133        0.179         0.133        0.179
follower_sink_margin   0.378          0.458        0.303         0.256        0.505
pair_gm_ms             1.049          1.193        0.932         1.101        0.998
quad_gm_ms             0.991          1.106        0.898         1.045        0.945
share_low              0.945          0.927        0.964         0.949        0.947
follower_gain          0.862          0.871        0.853         0.862        0.861
pair_gm_ms_2400mhz     1.009          1.151        0.896         1.058        0.961
quad_gm_ms_2400mhz     0.681          0.729        0.669         0.757        0.635
share_2400mhz          0.675          0.634        0.747         0.715        0.660
eta_2400mhz            0.649          0.611        0.718         0.687        0.636
pair_gm_ms_2500mhz     1.008          1.149        0.894         1.057        0.960
quad_gm_ms_2500mhz     0.669          0.714        0.659         0.745        0.622
share_2500mhz          0.663          0.621        0.737         0.705        0.648
eta_2500mhz            0.637          0.598        0.708         0.677        0.623
==================== ======= ============== ============ ============= ============

review_filter gave the figures below at code 16.

================= ======= ============== ============ ============= ============
Figure            typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
================= ======= ============== ============ ============= ============
mid_code               16             16           16            16           16
dac_ua              27.41          28.70        26.76         26.92        27.99
tail_ua             104.8          108.1        103.9         98.71        110.6
mirror_ratio_sel0   3.691          3.658        3.722         3.522        3.826
corner_mhz_sel0     23.38          23.32        23.27         26.46        20.67
mirror_ratio_sel1   3.691          3.658        3.722         3.522        3.827
corner_mhz_sel1     11.87          11.41        12.33         13.91        10.17
mirror_ratio_sel2   3.691          3.658        3.722         3.522        3.827
corner_mhz_sel2     7.999          7.598        8.427         9.495        6.776
mirror_ratio_sel3   3.691          3.658        3.723         3.522        3.828
corner_mhz_sel3     6.040          5.703        6.414         7.223        5.089
hold_tail_ua      0.00026          9e-06       0.0079       1.1e-05       0.0092
hold_gate_vsg       0.028          0.028        0.025         0.036        0.021
================= ======= ============== ============ ============= ============

gm_code gave the tail current (uA) below at every code.

==== ======= ============== ============ ============= ============
Code typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
==== ======= ============== ============ ============= ============
0      48.12          49.53        47.84         45.49        50.66
1      51.73          53.24        51.42         48.88        54.47
2      55.32          56.94        54.98         52.25        58.27
3      58.90          60.64        58.54         55.62        62.05
4      62.48          64.33        62.08         58.98        65.83
5      66.05          68.01        65.61         62.33        69.60
6      69.61          71.69        69.14         65.67        73.37
7      73.16          75.36        72.65         69.01        77.12
8      76.71          79.02        76.16         72.34        80.87
9      80.25          82.68        79.65         75.66        84.61
10     83.78          86.33        83.14         78.97        88.34
11     87.30          89.98        86.62         82.28        92.07
12     90.82          93.62        90.09         85.58        95.79
13     94.33          97.26        93.55         88.87        99.50
14     97.84         100.89        97.01         92.16       103.21
15    101.34         104.52       100.45         95.44       106.91
16    104.83         108.14       103.89         98.71       110.60
17    108.31         111.76       107.31        101.98       114.29
18    111.79         115.37       110.73        105.24       117.97
19    115.27         118.98       114.14        108.49       121.65
20    118.74         122.59       117.55        111.74       125.32
21    122.20         126.19       120.94        114.98       128.98
22    125.65         129.78       124.32        118.21       132.64
23    129.10         133.37       127.70        121.43       136.29
24    132.55         136.96       131.06        124.65       139.94
25    135.98         140.54       134.42        127.86       143.58
26    139.41         144.12       137.77        131.06       147.22
27    142.84         147.69       141.11        134.25       150.84
28    146.26         151.25       144.43        137.44       154.47
29    149.67         154.82       147.75        140.62       158.09
30    153.08         158.38       151.06        143.78       161.70
31    156.47         161.93       154.36        146.94       165.31
==== ======= ============== ============ ============= ============

gm_code gave the pair gm (mS) below at every code.

==== ======= ============== ============ ============= ============
Code typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
==== ======= ============== ============ ============= ============
0     0.4703         0.5671       0.3981        0.5230       0.4246
1     0.4964         0.5964       0.4214        0.5501       0.4495
2     0.5217         0.6246       0.4441        0.5763       0.4737
3     0.5462         0.6518       0.4661        0.6016       0.4973
4     0.5700         0.6781       0.4876        0.6260       0.5203
5     0.5931         0.7037       0.5086        0.6497       0.5427
6     0.6156         0.7283       0.5291        0.6726       0.5646
7     0.6375         0.7523       0.5491        0.6949       0.5860
8     0.6589         0.7757       0.5686        0.7165       0.6069
9     0.6798         0.7984       0.5878        0.7376       0.6274
10    0.7001         0.8205       0.6065        0.7581       0.6474
11    0.7201         0.8421       0.6248        0.7781       0.6671
12    0.7395         0.8631       0.6428        0.7977       0.6863
13    0.7586         0.8837       0.6605        0.8167       0.7052
14    0.7773         0.9038       0.6778        0.8353       0.7238
15    0.7956         0.9235       0.6948        0.8536       0.7420
16    0.8136         0.9427       0.7114        0.8714       0.7600
17    0.8312         0.9616       0.7278        0.8888       0.7776
18    0.8485         0.9801       0.7440        0.9059       0.7949
19    0.8655         0.9982       0.7598        0.9226       0.8120
20    0.8822         1.0160       0.7754        0.9390       0.8287
21    0.8986         1.0334       0.7907        0.9551       0.8452
22    0.9147         1.0506       0.8058        0.9709       0.8615
23    0.9305         1.0674       0.8206        0.9864       0.8775
24    0.9462         1.0840       0.8353        1.0016       0.8933
25    0.9615         1.1003       0.8497        1.0166       0.9089
26    0.9766         1.1163       0.8638        1.0313       0.9243
27    0.9915         1.1320       0.8778        1.0457       0.9394
28    1.0062         1.1476       0.8916        1.0599       0.9544
29    1.0207         1.1628       0.9052        1.0739       0.9691
30    1.0349         1.1779       0.9185        1.0876       0.9837
31    1.0490         1.1927       0.9317        1.1011       0.9981
==== ======= ============== ============ ============= ============

5 Findings
----------

No block stops working and no row is missed at the crossings with the
design as run. The whole circuit gives at least 34.29 mV (fast_hot_wcs,
2.5 GHz) against the specification's 25 mV, and the loads start within
3.3 mV of VDD. The thinnest points are listed below.

================================= ============== ============= ====================
Point                             Corner         Figure        Against
================================= ============== ============= ====================
tail margin at the peak code      fast_hot_low   +0.035 V      saturation
tail margin at the peak code      slow_cold_bcs  +0.038 V      saturation
windowed sink margin, peak, end   slow_cold_bcs  +0.022 V      saturation
fixed sink margin, peak, end      slow_cold_bcs  +0.043 V      saturation
end-of-window level               fast_hot_low   0.781 V       0.75 V output floor
follower gain                     fast_hot_low   0.853         0.85
eta at 2.5 GHz                    slow_cold_high 0.598         0.68
================================= ============== ============= ====================

eta at 2.5 GHz is under the 0.68 that the gain budget assumes at every
corner but fast_hot_low (0.708), and lowest at slow_cold_high (0.598, 12%
under). The gain still holds there (42.19 mV at 2.5 GHz), because gm at the
cold corner is higher (1.19 mS against 1.05 mS at typical). The window's
edge-to-peak gm ratio (code 2 against code 31) runs from 0.475 (fast_hot_wcs)
to 0.524 (slow_cold_high) against 0.5, which the tone bench's rejection row
would see. No rejection case runs at the crossings.

An earlier run of the same target (CROSSINGS_OUT=build/work/modes/crossings),
with the windowed fold sinks at their former 10/1 um, found them out of
saturation at slow_cold_bcs at the peak code, by 0.008 V as the window
opens and 0.013 V at its end, while every other corner kept at least
0.029 V. At 20/1 um they keep 0.022 V there.

6 Final design
--------------

The sections above were run before the quad, the followers and the fold
sinks took their final sizes and before the core was drawn. ``make
crossings`` was run again on the assembled core's design (CROSSINGS_OUT
build/crossings, CROSSING_JOBS=3). The crossing bench and ``review_op`` and
``review_filter`` run on the core's schematic, because they read devices by
their schematic names, and ``review_ac`` on the five leaves as drawn, wired
with ammeters in the pair's drains. The crossing bench's five cases took
915 s of CPU over the five corners. The main figures are listed below.

=================================== ======= ============== ============ ============= ============
Figure                              typical slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
=================================== ======= ============== ============ ============= ============
output, 50 MHz LO (mV)              47.27   52.09          42.70        54.51         41.34
output, 2.5 GHz LO (mV)             40.26   45.29          34.44        48.28         32.47
offset without mismatch (mV)        0.012   0.010          0.013        0.013         0.010
ripple figure, 30 mV at 50 MHz (uV) 0.038   0.032          0.050        0.042         0.031
loads under VDD at the start (mV)   3.00    2.93           2.81         3.49          2.49
pair margin, window opening (V)     +0.217  +0.418         +0.011       +0.250        +0.172
pair margin, window end (V)         +0.236  +0.434         +0.035       +0.269        +0.189
tail margin, peak code (V)          +0.062  +0.094         +0.024       +0.029        +0.093
windowed sink margin, peak (V)      +0.183  +0.203         +0.139       +0.080        +0.265
fixed sink margin, peak (V)         +0.208  +0.226         +0.167       +0.099        +0.297
series switch drop, peak (V)        0.178   0.110          0.267        0.239         0.139
quad margin, end of window (V)      +0.270  +0.479         +0.057       +0.276        +0.263
end-of-window level (V)             0.923   1.046          0.803        0.839         1.017
eta at 2.5 GHz (leaves)             0.641   0.624          0.631        0.667         0.581
follower gain                       0.866   0.876          0.856        0.868         0.864
=================================== ======= ============== ============ ============= ============

No block stops working at the crossings. The windowed fold sinks keep at
least +0.080 V of saturation margin (slow_cold_bcs, peak code), because the
quad at 32/0.3 um holds the fold node 0.46 V or more over VSS there. The
fold's series switches drop 0.110 to 0.267 V at the peak code and sit in
triode at every corner, as switches. The thinnest point is the pair as the
window opens at fast_hot_low (ff, 1.08 V, 85 C), +0.011 V in the ripple
cases at the supply's trough and +0.034 V in the 2.5 GHz tone case, against
+0.035 V at the window's end. The ripple cases at that corner move the held
output by 0.050 uV, as at the other corners. The lowest output is 32.47 mV
at fast_hot_wcs and 2.5 GHz on the schematic core. The sign-off rows at the
three sign-off corners hold the extracted figures.
