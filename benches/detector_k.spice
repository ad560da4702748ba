* Detector constant at tt 27 C
* written by make detector-constant from: signoff sim signoff/saclna.toml testmode --corner tt --samples 0 --out build/signoff/detector_k
* unit V/V^2: detector step over the square of the tank's peak amplitude
.param det_k=0.27957
