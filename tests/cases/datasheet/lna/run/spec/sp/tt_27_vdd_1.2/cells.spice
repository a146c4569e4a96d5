* stand-in for the extracted lna: a tanh transconductor with resistive feedback
.subckt lna VDD VSS EN RFIN RFOUT
rbias VDD VSS 1k
rin RFIN VSS 100
rf RFOUT RFIN 2k
bamp RFOUT VSS i=0.04*0.1*tanh(v(RFIN,VSS)/0.1)
rload RFOUT VSS 500
cout RFOUT VSS 50f
.ends lna
