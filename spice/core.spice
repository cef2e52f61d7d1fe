.include row_amp.spice
.include bias.spice

.subckt core iref in0 in1 in2 in3 sense0 sense1 sense2 sense3 out0 out1 out2 out3 vbn vbp vbpc sleep awake boostb vdd vss

xbias iref vbn vbpk vbp vbpc sleep awake boostb vdd vss bias

xrow0 in0 sense0 out0 vbn vbpk sleep vdd vss row_amp
xrow1 in1 sense1 out1 vbn vbpk sleep vdd vss row_amp
xrow2 in2 sense2 out2 vbn vbpk sleep vdd vss row_amp
xrow3 in3 sense3 out3 vbn vbpk sleep vdd vss row_amp

.ends
