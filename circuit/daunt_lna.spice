.subckt daunt_lna vdd vss inp inn outp outn trim2 trim1 trim0 en lg
xbias vdd vss trim2 trim1 trim0 vb1 icasc vbf nbias vb2 en enb cgm_bias
xcasc vdd vss vb1 icasc vb2 en enb casc_bias
xcore vdd vss inp inn vb1 vb2 drp drn lna_core
xbuf vdd vss drp drn vbf nbias outp outn enb sf_buffer
xgain vdd vss drp drn lg gain_switch
.ends daunt_lna
