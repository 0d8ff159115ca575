* ------------------------------------------------------------------------------
*  held_lines.inc    state, trim and trigger lines held in one phase
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
*  Held nodes and state lines
* ------------------------------------------------------------------------------
* inverted trim lines, as the shifters drive them
.param trim_code = 32
vtb0    tr_b0 0   {vdd*(1 - floor(trim_code/1)  + 2*floor(trim_code/2))}
vtb1    tr_b1 0   {vdd*(1 - floor(trim_code/2)  + 2*floor(trim_code/4))}
vtb2    tr_b2 0   {vdd*(1 - floor(trim_code/4)  + 2*floor(trim_code/8))}
vtb3    tr_b3 0   {vdd*(1 - floor(trim_code/8)  + 2*floor(trim_code/16))}
vtb4    tr_b4 0   {vdd*(1 - floor(trim_code/16) + 2*floor(trim_code/32))}
vtb5    tr_b5 0   {vdd*(1 - floor(trim_code/32) + 2*floor(trim_code/64))}
* C_T's level is a parameter, so that a testbench can hold it outside the window
.param ct_level = {vdd/2}
vct     ct 0 {ct_level}
vpark   park 0 {vdd/2}
btemp   celsius 0 v = temper

* phase 2s charges in state s (st_f = s - 1), phase 2s + 1 discharges (st_f = s)
.param phase = 0
.param state_r = {floor(phase/2 + 0.25)}
.param state_f = {floor(phase/2 + 0.75) - 1 + 8*(phase < 0.5)}

* trig high while charging, each chopper on the parity of its state
vtrig   trig 0    {vdd*(phase - 2*state_r < 0.5)}
vtrigb  trig_b 0  {vdd*(phase - 2*state_r > 0.5)}
vchr    chr 0     {vdd*(state_r - 2*floor(state_r/2) > 0.5)}
vchrb   chr_b 0   {vdd*(state_r - 2*floor(state_r/2) < 0.5)}
vchf    chf 0     {vdd*(state_f - 2*floor(state_f/2) > 0.5)}
vchfb   chf_b 0   {vdd*(state_f - 2*floor(state_f/2) < 0.5)}

* state lines
vsr0     hr0 0     {vdd*(abs(state_r - 0) < 0.5)}
vsrb0    hr_b0 0   {vdd*(abs(state_r - 0) > 0.5)}
vsr1     hr1 0     {vdd*(abs(state_r - 1) < 0.5)}
vsrb1    hr_b1 0   {vdd*(abs(state_r - 1) > 0.5)}
vsr2     hr2 0     {vdd*(abs(state_r - 2) < 0.5)}
vsrb2    hr_b2 0   {vdd*(abs(state_r - 2) > 0.5)}
vsr3     hr3 0     {vdd*(abs(state_r - 3) < 0.5)}
vsrb3    hr_b3 0   {vdd*(abs(state_r - 3) > 0.5)}
vsr4     hr4 0     {vdd*(abs(state_r - 4) < 0.5)}
vsrb4    hr_b4 0   {vdd*(abs(state_r - 4) > 0.5)}
vsr5     hr5 0     {vdd*(abs(state_r - 5) < 0.5)}
vsrb5    hr_b5 0   {vdd*(abs(state_r - 5) > 0.5)}
vsr6     hr6 0     {vdd*(abs(state_r - 6) < 0.5)}
vsrb6    hr_b6 0   {vdd*(abs(state_r - 6) > 0.5)}
vsr7     hr7 0     {vdd*(abs(state_r - 7) < 0.5)}
vsrb7    hr_b7 0   {vdd*(abs(state_r - 7) > 0.5)}
vsf0     hf0 0     {vdd*(abs(state_f - 0) < 0.5)}
vsfb0    hf_b0 0   {vdd*(abs(state_f - 0) > 0.5)}
vsf1     hf1 0     {vdd*(abs(state_f - 1) < 0.5)}
vsfb1    hf_b1 0   {vdd*(abs(state_f - 1) > 0.5)}
vsf2     hf2 0     {vdd*(abs(state_f - 2) < 0.5)}
vsfb2    hf_b2 0   {vdd*(abs(state_f - 2) > 0.5)}
vsf3     hf3 0     {vdd*(abs(state_f - 3) < 0.5)}
vsfb3    hf_b3 0   {vdd*(abs(state_f - 3) > 0.5)}
vsf4     hf4 0     {vdd*(abs(state_f - 4) < 0.5)}
vsfb4    hf_b4 0   {vdd*(abs(state_f - 4) > 0.5)}
vsf5     hf5 0     {vdd*(abs(state_f - 5) < 0.5)}
vsfb5    hf_b5 0   {vdd*(abs(state_f - 5) > 0.5)}
vsf6     hf6 0     {vdd*(abs(state_f - 6) < 0.5)}
vsfb6    hf_b6 0   {vdd*(abs(state_f - 6) > 0.5)}
vsf7     hf7 0     {vdd*(abs(state_f - 7) < 0.5)}
vsfb7    hf_b7 0   {vdd*(abs(state_f - 7) > 0.5)}
