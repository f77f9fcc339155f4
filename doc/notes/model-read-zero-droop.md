# Read-0 droop of the model taken from a rested cell

The first characterisation sequence read 9R as 0 three cycles after it was
written from 1 to 0, with an idle cycle and a read on the left side in
between. The model bench at tt then gave the model a dv_read0 of 185 mV,
while the short transistor read of the same corner had 155.5 mV at its
worst: 19% apart (model bench, extracted slice, signoff sim at tt).

In that sequence the read stack's inner node of 9R was pulled up while its
RVSS line was lifted, in the idle cycle and as the reference of the left
read, so the read of 0 found almost no charge to share with the bitline
(16 mV of droop). In the transistor read a cell is read right after it was
written from 1 to 0 during a read on its own side, when its RVSS line has
stayed at ground and the inner node is still low. That read droops 45 to
48 mV.

Fix: cycle 4 of the characterisation writes 9L from 1 to 0 during a read of
8L, and cycle 5 reads 9L. The droop is then 34 mV at tt, the model's
dv_read0 164 mV, and model and transistors agree within 5.3% on both read
margins at tt, 7.5% at ss_cold and 4.6% at ff_hot (same bench, each corner
run once).
