bit-line junction and unselected pass gate below ground

.lib cornerMOSlv.lib mos_ff
.temp 85

* pass gate of the bit cell, gate off, drain on the bit line
* Source and bulk have sources of their own, so that the channel's current (source) and the
* n+ drain junction's current (bulk) are read apart.
Vbl bl 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0
Xpg bl g s b sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1

.control
option numdgt=4

* sweep the bit line with the storage node low
dc vbl 0 -0.8 -0.005
let junction = -i(vb)
let channel = -i(vs)
meas dc junction_10na when junction=1e-8 rise=1
meas dc channel_10na when channel=1e-8 rise=1
meas dc junction_1ua when junction=1e-6 rise=1
meas dc channel_1ua when channel=1e-6 rise=1
meas dc junction_100mv find junction at=-0.1
meas dc channel_100mv find channel at=-0.1
meas dc junction_200mv find junction at=-0.2
meas dc channel_200mv find channel at=-0.2
meas dc junction_300mv find junction at=-0.3
meas dc channel_300mv find channel at=-0.3
meas dc junction_500mv find junction at=-0.5
meas dc channel_500mv find channel at=-0.5

* same sweep with the storage node high at 1.32 V
* The high node faces the low bit line in the write bench, which is the disturbing case.
alter vs dc=1.32
dc vbl 0 -0.8 -0.005
let channel = -i(vs)
meas dc high_channel_10na when channel=1e-8 rise=1
meas dc high_channel_1ua when channel=1e-6 rise=1
meas dc high_channel_0mv find channel at=0
meas dc high_channel_100mv find channel at=-0.1
meas dc high_channel_200mv find channel at=-0.2
meas dc high_channel_300mv find channel at=-0.3
.endc
.end
