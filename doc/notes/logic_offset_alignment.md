# Offset read one edge late

The first version registered only the product, and the second stage added the offset straight from its port. A reading then combined the product of one edge with the offset of the next. Every check that held its words for several cycles passed, and the check that presents new words on every edge failed on most of its 200 words.

The offset is now registered beside the product, so the words of one edge read out together two edges later. This costs 16 flops. The MCU may then write new trim words at any time, and a reading never mixes old and new words.
