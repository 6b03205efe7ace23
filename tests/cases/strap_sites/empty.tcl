set weft_wide_cells {
}
