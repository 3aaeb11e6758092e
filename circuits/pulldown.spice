.subckt pulldown tm0 tm1 vdd vss
* A driven pin puts the nMOS in saturation, where it sinks 6 to 15 uA (84k to
* 197k over the corners), so a 1 kohm bench driver loses at most 1.2%.
xm_tm0 tm0 vdd vss vss sg13_lv_nmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l sets the sink current, w keeps a plain contacted finger
xm_tm1 tm1 vdd vss vss sg13_lv_nmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xm_tm0
.ends pulldown
