* STEDRA transistor spectrum, -6 dBFS sine from PD release
.include benches/fixtures.spice
.include circuits/integrator.spice
.include circuits/stedra.spice
.include build/sequencer/sequencer.spice
.include benches/spectrum_record.spice
.end
