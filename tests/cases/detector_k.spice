* Detector constant at tt 27 C
* written by make detector-constant from: signoff sim signoff/saclna.toml testmode --corner tt --samples 0
.param det_k=0.25
