# The real-number model (not built yet)

Rows 6 and 7 and the agreement rows judge a real-number SystemVerilog model of the converter.
It is not built; every row it serves stands in signoff/pending. This page holds the rules it
must follow, so that they are not lost before it is written.

## What it carries
- Each stage: u(k+1) = a_k |u_k - f_k| - 1 + e_k, with the gain a_k, the trimmed fold error
  f_k, the output offset e_k, the max cell's rounding near the fold, the V-I nonlinearity and
  noise (an estimate from .noise, stated as such), all taken from block benches at the same
  corner and seed (fritfold/chain.py has the static part of these equations).
- **Bandwidth, not only delay**: each stage has a pole after its fold at the bandwidth measured
  on the loaded transistor stage, in place of a pure delay; with the strobes aligned a pure
  delay cancels and would let a stage that is too slow pass row 7. The model is checked against
  the transistor chain on a short 1 MHz sine record, not only on a slow ramp.
- Each comparator: offset, noise and tap delay, as measured.
- **Kickback** as the error it causes at the next comparator's input at that comparator's
  strobe, referred to x, measured on the loaded chain (a comparator's kick reaches the next one
  through the stage about one stage delay later, just as it strobes). The `core_kick` bench
  gives it per comparator (kick_err_x_mv_k2 .. k6; at most 3.0 mV at x at tt with the
  preamplifiers), and the model takes those figures at the bench's corner.

## Budget rules it must show
- **Gain tolerance from row 6**: a shared stage gain error g moves bit 6's thresholds near each
  calibrated fold; 2% low costs -0.53 LSB of DNL beside 0 and +-200 mV on its own
  (tests/test_chain_cases.py). The stage gain is to be held to about +-0.5% against the fold
  reference at every corner, and the chain's DNL computed from the measured stage gains before
  layout.
- **The bin below zero**: trims 2 and 3 are set at +200 and +100 mV, so stage 1's fold error
  x_f moves every negative threshold by 2 x_f: the bin below zero is 1 LSB + x_c - 2 x_f, not
  1 LSB +- (x_c - x_f) (tests/test_chain_cases.py: x_f = 4.2 mV with CMP1 at -2 mV gives
  DNL -0.83 LSB). Detector, max-pair and CMP1 offsets are to be held so that row 6 passes over
  30 seeds with the other errors included.
