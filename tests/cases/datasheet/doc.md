# A datasheet skeleton for tests/test_datasheet.py: hand-written text around the marker pairs.

Hand-written paragraph that stays.

<!-- BEGIN GENERATED: verdict -->
<!-- END GENERATED: verdict -->
<!-- BEGIN GENERATED: rows -->
<!-- END GENERATED: rows -->
<!-- BEGIN GENERATED: lanes -->
<!-- END GENERATED: lanes -->
<!-- BEGIN GENERATED: codes -->
<!-- END GENERATED: codes -->
<!-- BEGIN GENERATED: power -->
<!-- END GENERATED: power -->
<!-- BEGIN GENERATED: beside -->
<!-- END GENERATED: beside -->
<!-- BEGIN GENERATED: tia -->
<!-- END GENERATED: tia -->
<!-- BEGIN GENERATED: open -->
<!-- END GENERATED: open -->
<!-- BEGIN GENERATED: cpu -->
<!-- END GENERATED: cpu -->

Hand-written closing line that stays.
