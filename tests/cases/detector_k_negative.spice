* Detector constant at tt 27 C
.param det_k=-0.25
