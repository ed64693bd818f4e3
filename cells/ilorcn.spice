*------------------------------------------------------------------------------
* ilorcn.spice   Whole macro: analog part, sequencer, output buffers
*------------------------------------------------------------------------------
* The sequencer subcircuit ilorcn_seq comes from the deck: cells/ilorcn_seq_cosim.spice (the RTL
* in d_cosim) or build/seq/ilorcn_seq.spice (its synthesised kit cells). ilorcn_open is the one
* wiring of the macro; it brings out VDDD, the supply of the sequencer and its buffers, so that a
* bench can measure their current apart. ilorcn joins VDDD to VDD.
.include ilorcn_analog.spice

.subckt ilorcn VDD VSS RFIN LOP LON IFP IFN EN CLK FCN0 FCN1 FCN2 FCN3 READY
XO VDD VDD VSS RFIN LOP LON IFP IFN EN CLK FCN0 FCN1 FCN2 FCN3 READY ilorcn_open
.ends ilorcn

.subckt ilorcn_open VDD VDDD VSS RFIN LOP LON IFP IFN EN CLK FCN0 FCN1 FCN2 FCN3 READY

* sequencer
XSEQ  EN     CLK    FCN0 FCN1 FCN2 FCN3 PD_D FC_D READY_D VDDD VSS ilorcn_seq

* output buffers
* The smallest kit buffer: each drives one inverter of ilorcn_pwr or the READY pin, and buf_1
* leaks 10 nA at ff_hot against 14 to 20 nA for buf_2.
XBPD  EN_PD  PD_D    VDDD VSS sg13g2_buf_1
XBFC  EN_FC  FC_D    VDDD VSS sg13g2_buf_1
XBRD  READY  READY_D VDDD VSS sg13g2_buf_1

* analog part
XA    VDD    VSS    RFIN LOP LON IFP IFN EN_PD EN_FC ilorcn_analog

* wire loads, buffer to switches about 100 um
XW_EPD EN_PD VSS cparasitic c=10f
XW_EFC EN_FC VSS cparasitic c=10f
.ends ilorcn_open
