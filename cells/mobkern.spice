.include bias.spice
.include prestage.spice
.include gm_pair.spice
.include quad.spice
.include if_load.spice

.subckt mobkern VDD VSS RFP RFN LOP LON IFP IFN EN LINEN

xbias VDD VSS EN LINEN NMAIN NEVEN NFOL NTAIL NGATE PINJ PBLEED LOBIAS bias
xpre VDD VSS RFP RFN GP GN NMAIN NEVEN NFOL PINJ prestage
xgm VDD VSS GP GN QP QN NTAIL NGATE PBLEED gm_pair
xquad VSS LOP LON QP QN IFP IFN LOBIAS quad
xload VDD VSS IFP IFN PBLEED if_load

* estimated wire loads of the top nets
cwrfp RFP VSS 30f
cwrfn RFN VSS 30f
cwlop LOP VSS 30f
cwlon LON VSS 30f
cwgp GP VSS 10f
cwgn GN VSS 10f
cwqp QP VSS 10f
cwqn QN VSS 10f
cwifp IFP VSS 20f
cwifn IFN VSS 20f
cwbias LOBIAS VSS 10f

.ends mobkern
