// Strip cells with no signal, placed by hand in flipped rows and one-site gaps by strips_place.tcl.
module strips ();
  ek_strip_16 s0 ();
  ek_strip_2  s1 ();
  ek_strip_2  s2 ();
  ek_strip_16 s3 ();
  ek_strip_16 s4 ();
  ek_strip_2  s5 ();
  ek_strip_48 s6 ();
  ek_strip_2  s7 ();
  ek_strip_25 s8 ();
  ek_strip_26 s9 ();
endmodule
