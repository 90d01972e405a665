# DQS delay line: uneven fine steps

With the fine loads scaled by width (0.42, 0.84 and 1.68 um), the three bits added delay in the ratio 1 to 2.7 to 5.4 at ss, so the fine steps alternated between 9.5 and 16.4 ps. Scaling with the kit's mult parameter instead left bit 2 with no measurable effect in one run, and the cause was not traced. The bits are now one, two and four copies of the same unit, but bit 0 still adds about 10.5 ps against 13.5 ps for each unit of the upper bits at ss, so the steps still alternate (10.5 and 16.5 ps at ss). A longer unit on bit 0 alone is the next thing to try.
