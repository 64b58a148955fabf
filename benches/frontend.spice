* detector: 10 pF and 4 Gohm, photocurrent drawn from the input node
.subckt detector in vref iph=5n
cdet in vref 10p
rdet in vref 4g
iph in vref {iph}
.ends detector

* references through their source impedance
.subckt references vref vth
vref vref_source 0 0.6
rvref vref_source vref 1k
cvref vref 0 1n
vth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 1n
.ends references

* bias current with its source impedance
.subckt bias_source vsupply ibias
ibias vsupply ibias 5u
rbias ibias 0 20meg
cbias ibias 0 2p
.ends bias_source
