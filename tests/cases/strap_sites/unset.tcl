# no list here
set other {
  weft_dff_dyn {100 220}
}
