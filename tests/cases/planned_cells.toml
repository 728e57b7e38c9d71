# Functions of the library's planned logic cells, for the transient budget before they are drawn.
[mux2i_tg_2]
Y = "!((S & A) | (!S & B))"
[mux2i_ts_2]
Y = "!((S & A) | (!S & B))"
[fa_mirror_2]
SUM = "A ^ B ^ CIN"
COUT = "(A & B) | (A & CIN) | (B & CIN)"
[fa_tg_2]
SUM = "A ^ B ^ CIN"
COUT = "(A & B) | (A & CIN) | (B & CIN)"
[ha_2]
SUM = "A ^ B"
COUT = "A & B"
[cmp42_2]
SUM = "X1 ^ X2 ^ X3 ^ X4 ^ CIN"
COUT = "((X3 ^ X4) & X2) | (!(X3 ^ X4) & X4)"
CARRY = "((X1 ^ X2 ^ X3 ^ X4) & CIN) | (!(X1 ^ X2 ^ X3 ^ X4) & X1)"
[inv_4]
Y = "!A"
[buf_8]
X = "A"
