# Test README

<!-- BEGIN GENERATED results -->
<!-- END GENERATED results -->

Hand-written text below.
