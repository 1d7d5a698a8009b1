* dac_tap
.subckt dac_tap DAC VIN VSS
rtap DAC VIN 10k      ; string and decoder switch at mid-scale
ctap VIN VSS 0.2p
.ends dac_tap
