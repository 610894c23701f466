* STEDRA spectrum with a stand-in for the sequencer, -6 dBFS sine from PD release (diagnostic)
* The analog macro as in the spectrum bench; the sequencer's standard cells, about 80 % of the run
* time, are replaced by ideal sources and one XSPICE flip-flop (benches/sequencer_standin.spice).
.include benches/fixtures.spice
.include circuits/integrator.spice
.include circuits/stedra.spice
.include benches/sequencer_standin.spice
.include benches/spectrum_record.spice
.end
