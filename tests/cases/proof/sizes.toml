# Fixture of tests/test_proof.py: design/sizes.toml with predict tables, made by tests/cases/proof/make_sizes.py (see README.md).
# gm/ID tables in build/gmid. Do not edit.

[ota]
ibias_a = 2e-05
itail_a = 0.0004
i1_a = 0.0002
icasc_a = 0.00028
i3_a = 0.00048
gm1_s = 0.00352291
beta = 0.544885
cs_f = 5e-13
cp_f = 5e-14
vcmi_v = 1.09

[device.M0]
kind = "nfet"
role = "tail"
w_um = 200
l_um = 1
nf = 40
wf_um = 5
id_a = 0.0004
vdsat_v = 0.15
worst = "ss_85"

[device.M0.predict.tt]
id_a = 0.000386047
gm_s = 0.0053434
gds_s = 5.31818e-05
vgs_v = 0.701413
vds_v = 0.357363
vsb_v = 0.000258232

[device.M0.predict.ss]
id_a = 0.000387213
gm_s = 0.00531271
gds_s = 5.5601e-05
vgs_v = 0.718038
vds_v = 0.342837
vsb_v = 0.000259012

[device.M0.predict.ff]
id_a = 0.000384823
gm_s = 0.00537187
gds_s = 5.12382e-05
vgs_v = 0.684836
vds_v = 0.371898
vsb_v = 0.000257414

[device.M1]
kind = "nfet"
role = "input pair"
w_um = 135
l_um = 0.5
nf = 20
wf_um = 6.75
id_a = 0.0002

[device.M1.predict.tt]
id_a = 0.000169319
gm_s = 0.00355254
gds_s = 2.37808e-05
vgs_v = 0.731931
vds_v = 1.23905
vsb_v = 0.358069

[device.M1.predict.ss]
id_a = 0.000193607
gm_s = 0.00354
gds_s = 2.29029e-05
vgs_v = 0.746455
vds_v = 1.25309
vsb_v = 0.343545

[device.M1.predict.ff]
id_a = 0.000192412
gm_s = 0.00356399
gds_s = 2.47036e-05
vgs_v = 0.717398
vds_v = 1.22492
vsb_v = 0.372602

[device.M2]
kind = "nfet"
role = "input pair"
w_um = 135
l_um = 0.5
nf = 20
wf_um = 6.75
id_a = 0.0002

[device.M2.predict.tt]
id_a = 0.000193024
gm_s = 0.00355254
gds_s = 2.37808e-05
vgs_v = 0.731931
vds_v = 1.23905
vsb_v = 0.358069

[device.M2.predict.ss]
id_a = 0.000193607
gm_s = 0.00354
gds_s = 2.29029e-05
vgs_v = 0.746455
vds_v = 1.25309
vsb_v = 0.343545

[device.M2.predict.ff]
id_a = 0.000192412
gm_s = 0.00356399
gds_s = 2.47036e-05
vgs_v = 0.717398
vds_v = 1.22492
vsb_v = 0.372602

[device.M3]
kind = "pfet"
role = "PMOS source"
w_um = 823.2
l_um = 1
nf = 120
wf_um = 6.86
id_a = 0.00048
vdsat_v = 0.15
worst = "ss_85"

[device.M3.predict.tt]
id_a = 0.000454716
gm_s = 0.00569236
gds_s = 0.000131017
vgs_v = 1.11863
vds_v = 0.202201
vsb_v = 0.000246951

[device.M3.predict.ss]
id_a = 0.000454072
gm_s = 0.00565456
gds_s = 0.000131336
vgs_v = 1.13155
vds_v = 0.20268
vsb_v = 0.000246602

[device.M3.predict.ff]
id_a = 0.000455383
gm_s = 0.00573035
gds_s = 0.000110466
vgs_v = 1.10571
vds_v = 0.201793
vsb_v = 0.000247314

[device.M4]
kind = "pfet"
role = "PMOS source"
w_um = 823.2
l_um = 1
nf = 120
wf_um = 6.86
id_a = 0.00048
vdsat_v = 0.15
worst = "ss_85"

[device.M4.predict.tt]
id_a = 0.000454716
gm_s = 0.00569236
gds_s = 0.000131017
vgs_v = 1.11863
vds_v = 0.202201
vsb_v = 0.000246951

[device.M4.predict.ss]
id_a = 0.000454072
gm_s = 0.00565456
gds_s = 0.000131336
vgs_v = 1.13155
vds_v = 0.20268
vsb_v = 0.000246602

[device.M4.predict.ff]
id_a = 0.000455383
gm_s = 0.00573035
gds_s = 0.000130571
vgs_v = 1.10571
vds_v = 0.201793
vsb_v = 0.000247314

[device.M5]
kind = "pfet"
role = "PMOS cascode"
w_um = 258.26
l_um = 0.5
nf = 37
wf_um = 6.98
id_a = 0.00028
vdsat_v = 0.15
worst = "ss_85"

[device.M5.predict.tt]
id_a = 0.000261692
gm_s = 0.00400582
gds_s = 2.92175e-05
vgs_v = 1.12177
vds_v = 0.695804
vsb_v = 0.203148

[device.M5.predict.ss]
id_a = 0.000260465
gm_s = 0.00340576
gds_s = 2.92435e-05
vgs_v = 1.13854
vds_v = 0.695173
vsb_v = 0.203624

[device.M5.predict.ff]
id_a = 0.000262971
gm_s = 0.0034849
gds_s = 2.89266e-05
vgs_v = 1.10495
vds_v = 0.696363
vsb_v = 0.202743

[device.M6]
kind = "pfet"
role = "PMOS cascode"
w_um = 258.26
l_um = 0.5
nf = 37
wf_um = 6.98
id_a = 0.00028
vdsat_v = 0.15
worst = "ss_85"

[device.M6.predict.tt]
id_a = 0.000261692
gm_s = 0.003445
gds_s = 2.92175e-05
vgs_v = 1.12177
vds_v = 0.695804
vsb_v = 0.203148

[device.M6.predict.ss]
id_a = 0.000260465
gm_s = 0.00340576
gds_s = 2.92435e-05
vgs_v = 1.13854
vds_v = 0.695173
vsb_v = 0.203624

[device.M6.predict.ff]
id_a = 0.000262971
gm_s = 0.0034849
gds_s = 2.89266e-05
vgs_v = 1.10495
vds_v = 0.696363
vsb_v = 0.202743

[device.M7]
kind = "nfet"
role = "NMOS cascode"
w_um = 103.5
l_um = 2
nf = 15
wf_um = 6.9
id_a = 0.00028
vdsat_v = 0.23
worst = "ss_85"

[device.M7.predict.tt]
id_a = 0.000261692
gm_s = 0.00257843
gds_s = 1.79013e-05
vgs_v = 0.810068
vds_v = 0.624543
vsb_v = 0.275718

[device.M7.predict.ss]
id_a = 0.000260465
gm_s = 0.00255175
gds_s = 1.77676e-05
vgs_v = 0.82649
vds_v = 0.621684
vsb_v = 0.278735

[device.M7.predict.ff]
id_a = 0.000262971
gm_s = 0.00260526
gds_s = 1.80409e-05
vgs_v = 0.793708
vds_v = 0.627336
vsb_v = 0.272767

[device.M8]
kind = "nfet"
role = "NMOS cascode"
w_um = 103.5
l_um = 2
nf = 15
wf_um = 6.9
id_a = 0.00028
vdsat_v = 0.23
worst = "ss_85"

[device.M8.predict.tt]
id_a = 0.000261692
gm_s = 0.00257843
gds_s = 1.79013e-05
vgs_v = 0.810068
vds_v = 0.624543
vsb_v = 0.275718

[device.M8.predict.ss]
id_a = 0.000260465
gm_s = 0.00255175
gds_s = 1.77676e-05
vgs_v = 0.82649
vds_v = 0.621684
vsb_v = 0.278735

[device.M8.predict.ff]
id_a = 0.000262971
gm_s = 0.00260526
gds_s = 1.80409e-05
vgs_v = 0.793708
vds_v = 0.627336
vsb_v = 0.272767

[device.M9]
kind = "nfet"
role = "NMOS sink (cmfb)"
w_um = 98.55
l_um = 2
nf = 15
wf_um = 6.57
id_a = 0.00028
vdsat_v = 0.23
worst = "ss_85"

[device.M9.predict.tt]
id_a = 0.000261692
gm_s = 0.0024432
gds_s = 7.12363e-05
vgs_v = 0.759214
vds_v = 0.27468
vsb_v = 0.000351971

[device.M9.predict.ss]
id_a = 0.000260465
gm_s = 0.00302553
gds_s = 6.86273e-05
vgs_v = 0.774895
vds_v = 0.277701
vsb_v = 0.000350321

[device.M9.predict.ff]
id_a = 0.000262971
gm_s = 0.00246602
gds_s = 7.39674e-05
vgs_v = 0.743585
vds_v = 0.271724
vsb_v = 0.000353691

[device.M10]
kind = "nfet"
role = "NMOS sink (cmfb)"
w_um = 98.55
l_um = 2
nf = 15
wf_um = 6.57
id_a = 0.00028
vdsat_v = 0.23
worst = "ss_85"

[device.M10.predict.tt]
id_a = 0.000261692
gm_s = 0.0024432
gds_s = 7.12363e-05
vgs_v = 0.759214
vds_v = 0.27468
vsb_v = 0.000351971

[device.M10.predict.ss]
id_a = 0.000260465
gm_s = 0.00242042
gds_s = 6.86273e-05
vgs_v = 0.774895
vds_v = 0.277701
vsb_v = 0.000350321

[device.M10.predict.ff]
id_a = 0.000262971
gm_s = 0.00246602
gds_s = 7.39674e-05
vgs_v = 0.743585
vds_v = 0.271724
vsb_v = 0.000353691

[device.MB0]
kind = "nfet"
role = "master diode (vbn)"
w_um = 10
l_um = 1
nf = 2
wf_um = 5
id_a = 2e-05
vdsat_v = 0.15
worst = "a unit of M0"

[device.MB0.predict.tt]
id_a = 2e-05
gm_s = 0.000275247
gds_s = 1.73361e-06
vgs_v = 0.701403
vds_v = 0.701136
vsb_v = 0.000267566

[device.MB0.predict.ss]
id_a = 2e-05
gm_s = 0.000273351
gds_s = 1.70008e-06
vgs_v = 0.718029
vds_v = 0.717762
vsb_v = 0.000267566

[device.MB0.predict.ff]
id_a = 2e-05
gm_s = 0.000277095
gds_s = 1.7721e-06
vgs_v = 0.684826
vds_v = 0.684558
vsb_v = 0.000267566

[device.MB1]
kind = "nfet"
role = "vbp branch sink"
w_um = 10
l_um = 1
nf = 2
wf_um = 5
id_a = 2e-05
vdsat_v = 0.15
worst = "a unit of M0"

[device.MB1.predict.tt]
id_a = 1.99643e-05
gm_s = 0.000274877
gds_s = 1.75333e-06
vgs_v = 0.701404
vds_v = 0.680593
vsb_v = 0.000267089

[device.MB1.predict.ss]
id_a = 1.99141e-05
gm_s = 0.000272466
gds_s = 1.74776e-06
vgs_v = 0.71803
vds_v = 0.667674
vsb_v = 0.000266416

[device.MB1.predict.ff]
id_a = 2.00158e-05
gm_s = 0.000277259
gds_s = 1.76342e-06
vgs_v = 0.684825
vds_v = 0.693511
vsb_v = 0.000267776

[device.MB2]
kind = "pfet"
role = "PMOS diode (vbp)"
w_um = 34.3
l_um = 1
nf = 5
wf_um = 6.86
id_a = 2e-05
vdsat_v = 0.15
worst = "a unit of M3"

[device.MB2.predict.tt]
id_a = 1.99643e-05
gm_s = 0.000252457
gds_s = 5.4612e-07
vgs_v = 1.11861
vds_v = 1.11835
vsb_v = 0.000260218

[device.MB2.predict.ss]
id_a = 1.99141e-05
gm_s = 0.000250628
gds_s = 5.29302e-07
vgs_v = 1.13153
vds_v = 1.13127
vsb_v = 0.000259563

[device.MB2.predict.ff]
id_a = 2.00158e-05
gm_s = 0.000254295
gds_s = 5.63913e-07
vgs_v = 1.10569
vds_v = 1.10543
vsb_v = 0.000260888

[device.MB3]
kind = "nfet"
role = "vbpc branch sink"
w_um = 10
l_um = 1
nf = 2
wf_um = 5
id_a = 2e-05
vdsat_v = 0.15
worst = "a unit of M0"

[device.MB3.predict.tt]
id_a = 1.9575e-05
gm_s = 0.000270598
gds_s = 2.10442e-06
vgs_v = 0.701409
vds_v = 0.474564
vsb_v = 0.00026188

[device.MB3.predict.ss]
id_a = 1.95148e-05
gm_s = 0.000268057
gds_s = 2.13828e-06
vgs_v = 0.718036
vds_v = 0.457313
vsb_v = 0.000261074

[device.MB3.predict.ff]
id_a = 1.96351e-05
gm_s = 0.000273092
gds_s = 2.08033e-06
vgs_v = 0.684831
vds_v = 0.491785
vsb_v = 0.000262683

[device.MB4]
kind = "pfet"
role = "PMOS cascode replica (vbpc)"
w_um = 18.45
l_um = 0.5
nf = 3
wf_um = 6.15
id_a = 2e-05

[device.MB4.predict.tt]
id_a = 1.9575e-05
gm_s = 0.000255779
gds_s = 1.77248e-06
vgs_v = 1.12028
vds_v = 1.11981
vsb_v = 0.20463

[device.MB4.predict.ss]
id_a = 1.95126e-05
gm_s = 0.000253089
gds_s = 1.73727e-06
vgs_v = 1.1373
vds_v = 1.13682
vsb_v = 0.204866

[device.MB4.predict.ff]
id_a = 1.96351e-05
gm_s = 0.00025845
gds_s = 1.79386e-06
vgs_v = 1.10322
vds_v = 1.10274
vsb_v = 0.204474

[device.MB5]
kind = "pfet"
role = "vbnc branch source"
w_um = 102.9
l_um = 1
nf = 15
wf_um = 6.86
id_a = 6e-05
vdsat_v = 0.15
worst = "a unit of M3"

[device.MB5.predict.tt]
id_a = 5.91204e-05
gm_s = 0.000747955
gds_s = 2.29386e-06
vgs_v = 1.11862
vds_v = 0.7137
vsb_v = 0.000256861

[device.MB5.predict.ss]
id_a = 5.8959e-05
gm_s = 0.000742241
gds_s = 2.30235e-06
vgs_v = 1.13154
vds_v = 0.694262
vsb_v = 0.00025616

[device.MB5.predict.ff]
id_a = 5.92855e-05
gm_s = 0.000753695
gds_s = 2.29026e-06
vgs_v = 1.1057
vds_v = 0.733009
vsb_v = 0.000257578

[device.MB6]
kind = "nfet"
role = "NMOS cascode replica (vbnc)"
w_um = 22.16
l_um = 2
nf = 4
wf_um = 5.54
id_a = 6e-05
predict_note = "planted by make_sizes.py: a device that the sizing could not predict"

[device.MB7]
kind = "pfet"
role = "vbpc level shift (triode)"
w_um = 5
l_um = 0.79
nf = 1
wf_um = 5
id_a = 2e-05

[device.MB7.predict.tt]
id_a = 1.9575e-05
gm_s = 8.80891e-05
gds_s = 5.05611e-05
vgs_v = 1.32314
vds_v = 0.200608
vsb_v = 0.00177251

[device.MB7.predict.ss]
id_a = 1.95126e-05
gm_s = 8.60767e-05
gds_s = 5.10405e-05
vgs_v = 1.3404
vds_v = 0.200858
vsb_v = 0.00176685

[device.MB7.predict.ff]
id_a = 1.96351e-05
gm_s = 9.01481e-05
gds_s = 5.00034e-05
vgs_v = 1.30591
vds_v = 0.20044
vsb_v = 0.00177795

[device.MB8]
kind = "nfet"
role = "vbnc level shift (triode)"
w_um = 5
l_um = 2.15
nf = 1
wf_um = 5
id_a = 6e-05

[device.MB8.predict.tt]
id_a = 5.91204e-05
gm_s = 0.000148878
gds_s = 0.000130291
vgs_v = 1.0842
vds_v = 0.266166
vsb_v = 0.00158186

[device.MB8.predict.ss]
id_a = 5.8959e-05
gm_s = 0.000147145
gds_s = 0.000128298
vgs_v = 1.10365
vds_v = 0.2688
vsb_v = 0.00157754

[device.MB8.predict.ff]
id_a = 5.92855e-05
gm_s = 0.000150612
gds_s = 0.0001323
vgs_v = 1.06489
vds_v = 0.263601
vsb_v = 0.00158628
