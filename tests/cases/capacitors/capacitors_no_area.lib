.LIB cap_typ
.include capacitors_mod.lib
.ENDL cap_typ
