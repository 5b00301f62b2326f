* rionblsram row-wire tracks, written by layout/row_tracks.py from the drawn column's extraction
* One column's share of each row wire: every extracted capacitor on the net, the largest wordline.
.param track_wl=1.271f track_rel=4.124f track_bit_en=1.926f
