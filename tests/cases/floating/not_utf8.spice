* not UTF-8 ÿþ
.subckt caps a b
C0 a b 1f
.ends caps
