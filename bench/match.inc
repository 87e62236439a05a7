* written by tools/tune_match.py, run `make tune` (python3 tools/tune_match.py) to renew
* balanced 50 ohm source, sines at full amplitude from t = 0, so the rise is the match's own ring-up
* L = 189.2 nH in all, L/2 and its loss for Q = 30 in each leg; Cm is in hakus_rect
.param freq=915e6
.param lmatch=1.892e-07
.param rleg={2*3.14159265*freq*lmatch/2/30}
.param vsource={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}
vsp src_p 0 sin(0 {vsource/2} {freq} 0 0 0)
vsn src_n 0 sin(0 {vsource/2} {freq} 0 0 180)
rsp src_p leg_p 25
rsn src_n leg_n 25
lsp leg_p loss_p {lmatch/2}
lsn leg_n loss_n {lmatch/2}
rlp loss_p RFP {rleg}
rln loss_n RFN {rleg}
