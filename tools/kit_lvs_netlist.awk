# the kit's klayout lvs deck reads devices only as m, c and r elements with
# units, and no $ comments, so the schematic is rewritten into that form
{ sub(/ \$ .*/, "") }

/^x/ && /fet_01v8/ {
  line = "M" substr($1, 2)
  for (i = 2; i <= NF; i++) {
    if ($i ~ /^[wl]=/)
      line = line " " toupper(substr($i, 1, 1)) "=" substr($i, 3) "u"
    else if ($i !~ /=/)
      line = line " " $i
  }
  $0 = line
}

/^x/ && /cap_mim_m3_1/ {
  m = ""
  for (i = 1; i <= NF; i++) {
    if ($i ~ /^w=/) w = substr($i, 3)
    if ($i ~ /^l=/) l = substr($i, 3)
    if ($i ~ /^m=/) m = " M=" substr($i, 3)
  }
  $0 = "C" substr($1, 2) " " $2 " " $3 " sky130_fd_pr__model__cap_mim A=" w * l "p P=" 2 * (w + l) "u" m
}

/^x/ && /res_high_po_0p35/ {
  sub(/^x/, "R")
  sub(/ l=/, " L=")
  $0 = $0 "u W=0.35u"
}

{ print }
