* mobkern behavioural model; the .model cards mobkern_prestage_fit, mobkern_gilbert_fit
* and mobkern_ifload_fit come from the model bench's fit at a corner
.subckt mobkern VDD VSS RFP RFN LOP LON IFP IFN EN LINEN
npre VDD VSS RFP RFN gp gn EN LINEN mobkern_prestage_fit
ngilbert VDD VSS gp gn LOP LON IFP IFN EN mobkern_gilbert_fit
nload VDD VSS IFP IFN EN mobkern_ifload_fit
.ends
