// fine_linear's line in real arithmetic: region r of a segment (16 linear codes) spans WIDTH[r]
// quarter codes, typed in from scripts/fine_shape.py
  int WIDTH [8] = '{80, 73, 68, 64, 61, 58, 55, 53};

  function automatic real p_ref(input real y);
    int  seg, r;
    real u, start;
    seg = $rtoi($floor(y / 128.0));
    u = y - 128.0 * seg;
    r = $rtoi($floor(u / 16.0));
    start = 0.0;
    for (int i = 0; i < r; i++) start += WIDTH[i] / 4.0;
    return 128.0 * seg + start + (u - 16.0 * r) * WIDTH[r] / 64.0;
  endfunction
