* Model card fitted by the model bench at tt (signoff sim signoff/saclna.toml model --corner tt --samples 0)
* in the CI run of commit 2fed56f, a clean clone; the transistors' gain there: 15.6682 dB in high
* gain and -0.400266 dB in low gain at 2.44 GHz. Fit again and copy the .model line when the design changes.
.model saclna_fit saclna rin=40.8969918 lin=1.1185168e-08 cin=3.86665256e-13 gm=0.0225783529 ltank=4.94093821e-08 ctank=2.52543201e-13 qtank=0.163452898 vnoise=3.77029335e-19 inoise=4.44415951e-23 tau=4.26935613e-08 iactive=0.00254603 istandby=3.50618818e-09 riref=11162.4 cubic=11.6526786 vknee=0.0355628501 vsat=0.340640336 rswitch=16.3837986 ccouple=1.35522913e-12 rshunt=29.628709 cshunt=1.57102624e-12 rpad=226.864827 cpad=8.94684325e-14 dgtank=-0.000990636559 dctank=-1.1150001e-13 inoiselow=7.13328356e-22 g3tank=0.0168017544
