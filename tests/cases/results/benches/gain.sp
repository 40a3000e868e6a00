* gain of the demo amplifier, a case for the results table
.include analog/amp.spice
.end
