* REFERENCE AND DETECTOR
* The detector is biased at zero volts, so its common node sits on VREF.
VREFS vref_src 0 1.2
RVREF vref_src vref 50        ; array reference driver
RDCOM vref_src dcom 50        ; detector common through its own feed
CDET det dcom 1p              ; detector model
RDET det dcom 1G              ; detector model
