* static pins and baseband load of the whole circuit

* linear mode, all slices on, trim 100
rlin LIN VDD 1k
rw1 W1 VDD 1k
rw0 W0 VDD 1k
rt2 T2 VDD 1k
rt1 T1 0 1k
rt0 T0 0 1k

* next stage, its virtual ground at 0.4 VDD, with a sense source in each line
ecm VCM 0 VDD 0 0.4
vsip BBIP BBIPL 0
vsin BBIN BBINL 0
vsqp BBQP BBQPL 0
vsqn BBQN BBQNL 0
xnsip BBIPL VCM 0 next_stage
xnsin BBINL VCM 0 next_stage
xnsqp BBQPL VCM 0 next_stage
xnsqn BBQNL VCM 0 next_stage
