Tian probe on an ideal two-pole loop with a loaded break
* T = gm r1 / ((1 + s r1 c1) (1 + s r2 c2)) * zin / (zin + rout), zin = rin || cin
.options num_threads=1
.param gm=1e-3 r1=100e3 c1=1.59155e-9 r2=1e3 c2=795.775e-12 rout=1e3 rin=10e3 cin=500e-12

* forward path
gforward n1 0 b 0 {gm}
r1 n1 0 {r1}
c1 n1 0 {c1}
ebuffer n2a 0 n1 0 1
r2 n2a n2 {r2}
c2 n2 0 {c2}
edrive a0 0 n2 0 1
rout a0 a {rout}

* loop break
vprobe b a dc 0 ac 0
iprobe 0 b dc 0 ac 0

* driven side
rin b 0 {rin}
cin b 0 {cin}

.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag = 1
ac dec 50 10 100meg
set vinj = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 100meg
let v_vinj = {$vinj}.v(b)
let i_vinj = {$vinj}.i(vprobe)
let v_iinj = v(b)
let i_iinj = i(vprobe)
wrdata loop_ideal.dat v_vinj i_vinj v_iinj i_iinj
alter iprobe acmag = 0
.endc
.end
