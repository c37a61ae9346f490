// the ring's fine response in mean steps: the binary node's step grows from 0.72 to 1.28 of the mean
// as its units go out (a quadratic through the schematic corners' tables), the lines' 128 each
  function automatic real shaped(input int code);
    real c;
    c = code % 128;
    return 128.0 * (code / 128) + c * (0.72 + 0.28 * c / 128.0);
  endfunction
