stress scan case: a pulse that takes one 1.8 V device to 1.5 V mid-run only, beside one held at 1.0 V to the end
vpulse p 0 pulse(0 3.0 2n 0.5n 0.5n 3n 100n)
vsteady steady 0 1.0
xdut p steady stress_pulse
.control
tran 0.1n 10n
write stress.raw
.endc
.end
