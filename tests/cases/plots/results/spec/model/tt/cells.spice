* The cells of bench model
* cds_amp, extracted by the project
* cds_amp
.subckt cds_amp VDD VSS COL OUT VREF AZ CIN PD HOLD FLUSH VBN VBP VCN VCP
.ends
