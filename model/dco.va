// BONIQ dco: the DCO in the phase domain (Kundert's form: phase = 2 pi * integral of f(code) dt).
//
// The tank's LC product is linear in each bank's code (a bank unit adds its capacitance), so
//   f = 1 / sqrt(lc0 + lc_pvt*pvt + lc_acq*acq + lc_tib*tib + lc_tfb*tfb) + nf
// with the tfb step its own bank's (the same varpair cell on a coupling of its own, measured by the
// model bench on tfb_bank; design review R23). The codes arrive as
// voltages equal to the code numbers; nf is the DCO's own frequency noise in Hz (its source is
// named in the loop deck). No 8 GHz carrier: the output adv is the time, in ps, by which the
// DCO runs ahead of an ideal fnom clock,
//   adv = 1e12 * integral (f - fnom) / fnom dt,
// integrated on the capacitor node adv (1 pF fed with (f - fnom)/fnom amperes, times 1e12 / 1e12).
// Continuous-time constructs only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// The lc parameters come from the model bench's fit of the transistor oscillator at its corner.

`include "disciplines.vams"

module boniq_dco(pvt, acq, tib, tfb, nf, adv);
  input pvt, acq, tib, tfb, nf;
  output adv;
  electrical pvt, acq, tib, tfb, nf, adv;

  parameter real fnom   = 8e9;        // the frequency at which fb meets a 250 MHz ref (Hz)
  parameter real lc0    = 3.9e-22;    // 1/f^2 with every bank code 0 (s^2)
  parameter real lc_pvt = 0;          // 1/f^2 per pvt code (s^2)
  parameter real lc_acq = 0;          // 1/f^2 per acq unit (s^2)
  parameter real lc_tib = 0;          // 1/f^2 per tib pair (s^2)
  parameter real lc_tfb = 0;          // 1/f^2 per tfb pair (s^2)
  parameter real cint   = 1e-12;      // the phase integrator's capacitor (F)

  real f;

  analog begin
    f = 1 / sqrt(lc0 + lc_pvt*V(pvt) + lc_acq*V(acq) + lc_tib*V(tib) + lc_tfb*V(tfb)) + V(nf);
    // cint dV(adv)/dt = cint * 1e12 * (f - fnom)/fnom: V(adv) in ps
    I(adv) <+ ddt(cint*V(adv));
    I(adv) <+ -cint*1e12*(f - fnom)/fnom;
  end
endmodule
