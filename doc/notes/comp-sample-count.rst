Thirty samples read the offset low
==================================

While sizing the front end we compared candidates on the 30 fixed seeds of the offset row. One
candidate read 1.77 mV at tt and looked well inside the 2.5 mV aim, but 300 samples gave 2.35 mV.
The 30 draws happen to sit about 25% below the population, and the standard error of a 30-sample
sigma is about 13%.

Sizes were then chosen on 300-sample runs, and the document gives both figures. The input pair
was widened from 8 um to 10 um to bring the 300-sample sigma at ss_hot to 2.5 mV.
