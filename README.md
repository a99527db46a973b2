# Ventap

Ventap is a 1-bit semi-digital FIR DAC on IHP SG13G2 for the transmit baseband of a wearable radio.

Test command: `bash .ci/run`, which installs the Python packages and runs `make test`.
