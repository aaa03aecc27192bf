* Behavioural loop filter

.subckt loop_filter vctrl vss
rzero vctrl vzero 5.9k
cintegral vzero vss 49p
cripple vctrl vss 1.6p
.ends loop_filter
