* weft_bias with a port too many
.subckt weft_bias VDD VSS VBN IREF
.ends weft_bias
