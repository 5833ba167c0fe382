* jali_coils route scale

* Scales the lead estimates of jali_coils. Every sign-off run takes 1;
* make routes includes a file of its own in this one's place, at 0.5 and 2.
.param coil_route=1
