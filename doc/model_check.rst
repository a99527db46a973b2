Model check
===========

``make model-check STREAM=RUN MODEL=RUN`` plays the stream bench's own bits
through the model, with the parameters of a model bench run at tt, and fits
both outputs as the stream bench does: a free linear filter of 30 taps, then
the same with a term in the count of units that switch in each clock. The
model must leave the same residual after the linear fit within 2 dB and give
the same transition term within 20%.

The check was run with the transistor stream of ``signoff sim
signoff/ventap.toml stream --corner tt`` and the model bench of ``make demo``
(``signoff sim signoff/ventap.toml model --corner tt``), both on the extracted
array, at revision 431ba2f. It was met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - Residual after the linear fit, in units
     - 0.11623
     - 0.10115 (-1.21 dB)
   * - Transition term
     - 40.35 ps
     - 36.55 ps (ratio 0.906)

The stream bench's transition term and the model's q0 measure the same
charge in different ways. The stream record stays between -0.47 and -0.16 of
full scale, so its single transition term also takes up part of q1 and q2,
while the model bench separates the terms with patterns at code 0 and at
+96 and -96 units of code.

The model's q1 and q2 at tt are -22,171 and +8,734 ppm per transition a
clock (model bench at tt), and the density bench's odd and even parts at tt
are -15,163 and +7,497 ppm (density bench at revision 8b0dffc, extracted).
The even parts differ by 1,237 ppm and the odd parts by 7,008 ppm. One known
cause is the neighbour state: the density bench drives every tap with the
same bits, so each tap's neighbours switch in the same direction, which the
delay line never does, while the model bench's patterns are the delay line's
own, with the neighbours still or switching against. The density bench was
not rerun on the present circuit, so the rest of the difference is not
explained.
