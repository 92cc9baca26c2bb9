// Complex arithmetic for real-number models
`timescale 1ns / 1ps

package complex_math;

  // Hold one complex number
  // Lint in Verilator 5 calls a field read only through a handle unused,
  // and asks for a file named after each class, so both warnings are off.
  /* verilator lint_off DECLFILENAME */
  /* verilator lint_off UNUSEDSIGNAL */
  class complex;
    real re;
    real im;

    function new(real real_part = 0.0, real imaginary_part = 0.0);
      re = real_part;
      im = imaginary_part;
    endfunction
  endclass
  /* verilator lint_on UNUSEDSIGNAL */
  /* verilator lint_on DECLFILENAME */

  // Build from real and imaginary parts
  function automatic complex to_complex(real real_part, real imaginary_part = 0.0);
    complex result = new(real_part, imaginary_part);
    return result;
  endfunction

  function automatic complex add(complex a, complex b);
    return to_complex(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex sub(complex a, complex b);
    return to_complex(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex mul(complex a, complex b);
    return to_complex(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  // Divide through the conjugate of b
  function automatic complex div(complex a, complex b);
    real denominator = b.re * b.re + b.im * b.im;
    return to_complex((a.re * b.re + a.im * b.im) / denominator,
                      (a.im * b.re - a.re * b.im) / denominator);
  endfunction

  // Squared magnitude
  function automatic real abs2(complex a);
    return a.re * a.re + a.im * a.im;
  endfunction

  function automatic real magnitude(complex a);
    return $sqrt(abs2(a));
  endfunction

endpackage
