* first-cut sizes, hand-set until design/size.py writes this file
.param r1_w=1u r1_l=20.3u
.param c1_w=3.38u c1_l=3.38u
.param unit_w=3u unit_ng=2 unit_l=0.13u
.param gate_l=6u
.param c2_w=3.68u c2_l=3.68u
.param cn_w=2u cn_l=2u
.param feed_l=20u
