* SUPPLY AND CONTROL PINS
* clk rises at every multiple of 5 ns; rst_n rises at 12 ns, so the tenth
* rising edge after it, at 60 ns, opens path A's first window
vdd vdd 0 {vdd}
vclk clkx 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)
rclk clkx clk 50
vrst rstx 0 pwl(0 0 12n 0 12.1n {vdd})
rrst rstx rst_n 50
vrng rngx 0 {rng*vdd}
rrng rngx rng 1k

* THRESHOLD CODE
* one source holds the code, so a trim changes all seven pins with one alter
vcode codex 0 {code}
bthr0 thrx0 0 v = {vdd}*(floor(v(codex) + 0.25) - 2*floor((v(codex) + 0.25)/2))
bthr1 thrx1 0 v = {vdd}*(floor((v(codex) + 0.25)/2) - 2*floor((v(codex) + 0.25)/4))
bthr2 thrx2 0 v = {vdd}*(floor((v(codex) + 0.25)/4) - 2*floor((v(codex) + 0.25)/8))
bthr3 thrx3 0 v = {vdd}*(floor((v(codex) + 0.25)/8) - 2*floor((v(codex) + 0.25)/16))
bthr4 thrx4 0 v = {vdd}*(floor((v(codex) + 0.25)/16) - 2*floor((v(codex) + 0.25)/32))
bthr5 thrx5 0 v = {vdd}*(floor((v(codex) + 0.25)/32) - 2*floor((v(codex) + 0.25)/64))
bthr6 thrx6 0 v = {vdd}*(floor((v(codex) + 0.25)/64) - 2*floor((v(codex) + 0.25)/128))
rthr0 thrx0 thr0 1k
rthr1 thrx1 thr1 1k
rthr2 thrx2 thr2 1k
rthr3 thrx3 thr3 1k
rthr4 thrx4 thr4 1k
rthr5 thrx5 thr5 1k
rthr6 thrx6 thr6 1k

* INPUT TERMINATIONS
rin in 0 100
cin in 0 1p
rinref inref 0 100
cinref inref 0 1p

* PULSE TIMING
* window w opens at 60 + 25 w ns; pulses start 2 ns later, amplitudes in mV
* across the 100 ohm termination, five times larger when rng = 1
.param scale={1 + 4*rng}
.param ua={1e-5*scale}
.func start(w) {60n + w*25n + 2n}
vscale scalex 0 {scale}
rscale scalex 0 1meg

xdut vdd 0 in inref tp clk rst_n rng thr0 thr1 thr2 thr3 thr4 thr5 thr6 hit pecgate
