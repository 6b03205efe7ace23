set weft_wide_cells {
  weft_dff_dyn {100 two}
}
