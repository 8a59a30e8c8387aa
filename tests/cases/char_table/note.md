# Block characterisation for the model

The table below comes from the characterisation.

<!-- char_table begin -->
<!-- char_table end -->

The figures above are rounded.
