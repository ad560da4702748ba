* Detector constant at tt 27 C
.param det_k=0.25
.param det_k=0.3
