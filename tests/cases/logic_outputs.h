/* Generated code: do not edit. */
VL_DATA(8,bench,4,0)
VL_DATA(,codes,28,0)
