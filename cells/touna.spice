.subckt touna VIN GND DVDD VREF CLK PD VOUT READY PGOOD
* input stages
XCLKIN DVDD GND CLK CLK_BUF touna_inbuf
XPDIN DVDD GND PD PD_BUF touna_inbuf

* sequencer, co-simulated through d_cosim
* the bridges are the boundary of the logic, and every output leaves through a DVDD inverter pair for real edges
.model touna_to_digital adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model touna_to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n
.model touna_sequencer d_cosim simulation="$ROOT/build/seq/touna_seq_cosim.so"
ABRIDGEIN [CLK_BUF PD_BUF BIAS_OK UV_OK OUT_OK] [CLK_D PD_D BIAS_OK_D UV_OK_D OUT_OK_D] touna_to_digital
ASEQ [CLK_D PD_D BIAS_OK_D UV_OK_D OUT_OK_D] [BIAS_EN_D RAMP_EN_D HANDOVER_D READY_D PGOOD_D] touna_sequencer
ABRIDGEOUT [BIAS_EN_D RAMP_EN_D HANDOVER_D READY_D PGOOD_D] [BIAS_EN_L RAMP_EN_L HANDOVER_L READY_L PGOOD_L] touna_to_analog
XBIASOUT DVDD GND BIAS_EN_L BIAS_EN touna_inbuf
XRAMPOUT DVDD GND RAMP_EN_L RAMP_EN touna_inbuf
XHANDOUT DVDD GND HANDOVER_L HANDOVER touna_inbuf
XREADYOUT DVDD GND READY_L READY touna_inbuf
XPGOODOUT DVDD GND PGOOD_L PGOOD touna_inbuf

* regulator, with the divider tap on the amplifier input
XCORE VIN GND DVDD VREF VOUT FB FB BIAS_EN RAMP_EN HANDOVER BIAS_OK UV_OK OUT_OK touna_core
.ends touna
