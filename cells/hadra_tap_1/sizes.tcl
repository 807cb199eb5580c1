# hadra_tap_1 width vector
# The tap holds no devices, so its vector is empty.
set sizes {}
